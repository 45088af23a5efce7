# ------------------------------------------------------------------------------
# devices.py : kit layers, rules and wired device cells
# ------------------------------------------------------------------------------

import json
import os
import subprocess

import gdstk

# ==============================================================================
# Kit layers (IHP SG13G2)
# ==============================================================================

LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}

# label and pin purposes of each metal
TEXT = 25
PIN  = 2

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# ==============================================================================
# Design rules
# ==============================================================================

CUT_RULES = {
    # cut        size   space  enclosure below, above
    "Cont":    (0.16,  0.20,  0.07,  0.05),   # Cnt.a, Cnt.b1, Cnt.c, M1.c1
    "Via1":    (0.19,  0.29,  0.05,  0.05),   # V1.a, V1.b1, V1.c1, M2.c1
    "Via2":    (0.19,  0.29,  0.05,  0.05),   # V2.a, V2.b1, V2.c1, M3.c1
    "Via3":    (0.19,  0.29,  0.05,  0.05),   # V3.a, V3.b1, V3.c1, M4.c1
    "Via4":    (0.19,  0.29,  0.05,  0.05),   # V4.a, V4.b1, V4.c1, M5.c1
    "TopVia1": (0.42,  0.42,  0.10,  0.42),   # TV1.a, TV1.b, TV1.c, TV1.d
}

# Wiring resistance, the kit's typical extraction values: ohm per square and
# ohm per cut
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
         "Metal5": 0.088, "TopMetal1": 0.018}
CUT_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}

# Mean current limits, SG13G2 Process Specification section 2.15 (11 years at
# 105 C): mA per um of width for metals, with the narrow-line figure below the
# width given, and mA per cut
EM_METAL = {
    # metal       mA/um  narrow  up to um
    "Metal1":    (1.0,   0.36,   0.36),
    "Metal2":    (2.0,   0.60,   0.30),
    "Metal3":    (2.0,   0.60,   0.30),
    "Metal4":    (2.0,   0.60,   0.30),
    "Metal5":    (2.0,   0.60,   0.30),
    "TopMetal1": (15.0,  None,   0.0),
}
EM_CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
EM_MARGIN = 0.8


def em_limit(layer, size):
    """Mean current limit in mA, with margin: size is a metal's width in um or a cut count."""
    if layer in EM_CUT:
        return EM_MARGIN * EM_CUT[layer] * size
    per_um, narrow, below = EM_METAL[layer]
    if narrow is not None and size <= below:
        return EM_MARGIN * narrow
    return EM_MARGIN * per_um * size


M1_SPACE   = 0.30   # M1.b is 0.18, M1.e 0.22 next to wide metal
POLY_CAP   = 0.36   # gate bar, Cont plus Cnt.d on both sides
ISLAND     = 2.0    # top-plate island and its TopMetal1 tab, TM1.a 1.64 with margin
NWELL_TAP  = 0.24   # NW.e
TAP_GAP    = 0.50   # pSD.c 0.18 plus pSD.d1, with margin
GRID       = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ==============================================================================
# Drawing
# ==============================================================================

def rect(cell, layer, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    shape = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                            layer=LAYER[layer][0], datatype=LAYER[layer][1])
    if net is not None:
        shape.set_property("net", net)
    cell.add(shape)
    return (x0, y0, x1, y1)


def array(cut, box):
    """Columns, rows and pitch of the cut array that fills a box."""
    size, space, _, _ = CUT_RULES[cut]
    x0, y0, x1, y1 = box
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows    = max(1, int((y1 - y0 + space) // (size + space)))
    if columns <= 3 or rows <= 3:
        space = {"Cont": 0.18, "TopVia1": 0.42}.get(cut, 0.22)
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows    = max(1, int((y1 - y0 + space) // (size + space)))
    return columns, rows, space


def stack(box, bottom, top):
    """Cut count of each level of a via stack over a box."""
    counts = {}
    x0, y0, x1, y1 = box
    for level in range(METALS.index(bottom), METALS.index(top)):
        cut = CUTS[level]
        _, _, below, above = CUT_RULES[cut]
        edge = max(below, above)
        columns, rows, _ = array(cut, (x0 + edge, y0 + edge, x1 - edge, y1 - edge))
        counts[cut] = columns * rows
    return counts


def cuts(cell, cut, box):
    """Fill a box with an array of one cut layer."""
    size, _, _, _ = CUT_RULES[cut]
    x0, y0, x1, y1 = box
    columns, rows, space = array(cut, box)
    width  = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left   = snap((x0 + x1 - width) / 2)
    bottom = snap((y0 + y1 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, cut, x, y, x + size, y + size)


def via(cell, box, bottom, top):
    """Via stack over a box, from metal bottom to metal top, with every pad."""
    first = METALS.index(bottom)
    last  = METALS.index(top)
    x0, y0, x1, y1 = box
    for level in range(first, last + 1):
        rect(cell, METALS[level], *box)
    for level in range(first, last):
        cut = CUTS[level]
        _, _, below, above = CUT_RULES[cut]
        edge = max(below, above)
        cuts(cell, cut, (x0 + edge, y0 + edge, x1 - edge, y1 - edge))
    return box


def wire(cell, net, layer, points, width):
    """Orthogonal route of one net, its name kept on the polygons."""
    path = gdstk.FlexPath([(snap(x), snap(y)) for x, y in points], width,
                          ends="extended", joins="natural",
                          layer=LAYER[layer][0], datatype=LAYER[layer][1])
    for polygon in path.to_polygons():
        polygon.set_property("net", net)
        cell.add(polygon)


def label(cell, net, layer, box):
    """Port label and pin on a metal, in the top cell."""
    x0, y0, x1, y1 = box
    number = LAYER[layer][0]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=number, datatype=PIN))
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2),
                         layer=number, texttype=TEXT))


# ==============================================================================
# Kit PCells
# ==============================================================================

def microns(value):
    return f"{value:g}u"


def generate(requests, folder):
    """Write one GDS for every requested PCell, through KLayout in batch."""
    os.makedirs(folder, exist_ok=True)
    listing = os.path.join(folder, "pcells.json")
    with open(listing, "w") as handle:
        json.dump(requests, handle, indent=1)
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH",
                   os.path.join(env.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout"))
    env["PCELL_LIST"] = listing
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcells.py")
    subprocess.run(["klayout", "-zz", "-r", script], env=env, check=True)
    cells = {}
    for request in requests:
        library = gdstk.read_gds(os.path.join(folder, request["name"] + ".gds"))
        top = library.top_level()[0]
        top.name = request["name"] + "_pcell"
        cells[request["name"]] = top
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            box = (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))
            if box not in found:
                found.append(box)
    return sorted(found)


# ==============================================================================
# Wired devices
# ==============================================================================

class Device:
    """A PCell with its own wiring, placed by reference; pins in top units."""

    def __init__(self, name, cell, pins):
        self.name = name
        self.cell = cell
        self.local = pins
        self.pins = {}
        self.origin = (0, 0)
        self.flip = ""

    def place(self, top, x, y, flip=""):
        """flip: '' as drawn, 'x' mirrored left to right, 'y' upside down, 'xy' both."""
        self.origin = (x, y)
        self.flip = flip
        rotation = 3.141592653589793 if flip in ("x", "xy") else 0
        reflect = flip in ("x", "y")
        top.add(gdstk.Reference(self.cell, (snap(x), snap(y)),
                                rotation=rotation, x_reflection=reflect))
        for name, box in self.local.items():
            self.pins[name] = None if box is None else self.transform(box)
        return self

    def transform(self, box):
        x0, y0, x1, y1 = box
        if "x" in self.flip:
            x0, x1 = -x1, -x0
        if "y" in self.flip:
            y0, y1 = -y1, -y0
        ox, oy = self.origin
        return (x0 + ox, y0 + oy, x1 + ox, y1 + oy)

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return self.transform((x0, y0, x1, y1))


def mos(name, pcell, bus=0.5, gate="s", tap_cell=None, dummy=False):
    """MOS with its sources joined below, drains above and gates on one side.

    Even diffusion strips are the source, odd ones the drain. The gate fingers
    are carried past the source bus (gate='s') or the drain bus (gate='d') to
    a contacted poly bar. A tap cell is placed beside the device and strapped
    to the source bus; a dummy has its gate and drain strapped there too."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    activ = max(boxes(pcell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    height = activ[3] - activ[1]
    strips = [b for b in boxes(pcell, "Metal1") if b[3] - b[1] >= height - 0.01]
    fingers = [b for b in boxes(pcell, "GatPoly") if b[3] - b[1] >= height]
    pins = {}

    # source and drain buses
    top_bus = (height + M1_SPACE, height + M1_SPACE + bus)
    low_bus = (-M1_SPACE - bus, -M1_SPACE)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            rect(cell, "Metal1", strip[0], low_bus[0], strip[2], 0)
        else:
            rect(cell, "Metal1", strip[0], height, strip[2], top_bus[1])
    left, right = strips[0][0], strips[-1][2]
    pins["s"] = rect(cell, "Metal1", left, low_bus[0], right, low_bus[1])
    pins["d"] = rect(cell, "Metal1", left, top_bus[0], right, top_bus[1])

    # gate bar
    if gate == "s":
        bar = (low_bus[0] - M1_SPACE - POLY_CAP, low_bus[0] - M1_SPACE)
        for finger in fingers:
            rect(cell, "GatPoly", finger[0], bar[0], finger[2], finger[1])
    else:
        bar = (top_bus[1] + M1_SPACE, top_bus[1] + M1_SPACE + POLY_CAP)
        for finger in fingers:
            rect(cell, "GatPoly", finger[0], finger[3], finger[2], bar[1])
    gx0, gx1 = fingers[0][0], fingers[-1][2]
    if gx1 - gx0 < 0.5:
        middle = (gx0 + gx1) / 2
        gx0, gx1 = middle - 0.25, middle + 0.25
    rect(cell, "GatPoly", gx0, bar[0], gx1, bar[1])
    cuts(cell, "Cont", (gx0 + 0.07, bar[0] + 0.07, gx1 - 0.07, bar[1] - 0.07))
    pins["g"] = rect(cell, "Metal1", gx0, bar[0], gx1, bar[1])
    pins["tap"] = None

    # well or substrate tie beside the device
    if tap_cell is not None:
        tx = right + TAP_GAP + 0.3
        ty = (height - 1.0) / 2
        cell.add(gdstk.Reference(tap_cell, (snap(tx), snap(ty))))
        pins["tap"] = (tx, low_bus[0], tx + 1.0, low_bus[1])
        rect(cell, "Metal1", tx, low_bus[0], tx + 1.0, ty + 1.0)
        pins["s"] = rect(cell, "Metal1", left, low_bus[0], tx + 1.0, low_bus[1])
        if boxes(pcell, "NWell"):
            rect(cell, "NWell", activ[0] - 0.31, activ[1] - 0.31,
                 tx + 1.0 + NWELL_TAP, activ[3] + 0.31)
        if dummy:
            rect(cell, "Metal1", tx, min(bar[0], low_bus[0]), tx + 1.0, max(bar[1], top_bus[1]))
            rect(cell, "Metal1", gx0, bar[0], tx + 1.0, bar[1])
            rect(cell, "Metal1", left, top_bus[0], tx + 1.0, top_bus[1])
    device = Device(name, cell, pins)
    device.height = height
    return device


def mim(name, pcell, top_at=None, bottom_at=None, island=ISLAND):
    """MIM with both plates brought down to Metal3 pads below its lower edge.

    The bottom plate (Metal5) gets a tab with a via stack; the top plate
    (TopMetal1) gets a tab down to a Metal5 island, through TopVia1, and a
    stack from there. top_at and bottom_at place the tabs, in um from the
    plate's left edge; None leaves a plate without one. A wider island
    takes a row of TopVia1 cuts."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    plate = boxes(pcell, "MIM")[0]
    edge = boxes(pcell, "Metal5")[0][1]

    pins = {"mim": plate, "plate": boxes(pcell, "Metal5")[0],
            "top_plate": boxes(pcell, "TopMetal1")[0]}

    # bottom plate
    if bottom_at is not None:
        xb = snap(plate[0] + bottom_at)
        rect(cell, "Metal5", xb - 0.5, edge - 2.4, xb + 0.5, edge + 0.1)
        pins["bottom"] = via(cell, (xb - 0.5, edge - 2.4, xb + 0.5, edge - 1.4), "Metal3", "Metal5")

    # top plate, island 1 um clear of the bottom plate
    if top_at is not None:
        xt = snap(plate[0] + top_at)
        half = island / 2
        pad = (xt - half, edge - 1.0 - ISLAND, xt + half, edge - 1.0)
        rect(cell, "TopMetal1", xt - half, pad[1], xt + half, plate[1] + 1.0)
        cuts(cell, "TopVia1", (xt - half + 0.42, pad[1] + 0.79, xt + half - 0.42, pad[1] + 1.21))
        pins["top"] = via(cell, pad, "Metal3", "Metal5")
    return Device(name, cell, pins)


def resistor(name, pcell):
    """Folded rppd with its two contact heads, left (a) and right (b), as Metal2 pads."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    pins = {}
    for key, head in zip(("a", "b"), boxes(pcell, "Metal1")):
        x0, y0, x1, y1 = head
        # one Via1 in the 0.46 x 0.30 um head, V1.c 0.01 and V1.c1 0.05
        cuts(cell, "Via1", (x0 + 0.01, y0 + 0.05, x1 - 0.01, y1 - 0.05))
        pins[key] = rect(cell, "Metal2", x0, y0 - 0.1, x1, y1 + 0.1)
    return Device(name, cell, pins)
