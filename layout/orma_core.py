#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# orma_core.py : floor plan and wiring of the ORMA core
# ------------------------------------------------------------------------------

import json
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (CUT_OHM, M1_SPACE, SHEET, em_limit, generate, label,  # noqa: E402
                     microns, mim, mos, rect, resistor, snap, stack, via, wire)

BUILD = "build/layout"

# ==============================================================================
# Device sizes
# ==============================================================================
# Names and sizes as in the netlists. MOS rows give w, l and ng; a MIM gives its
# side and m; a resistor gives w and its straight length l.

PREDRIVER = {
    # name      kind     w       l       ng/m
    "xmnr":   ("nmos",    0.5,     0.13,    1),
    "xmpr":   ("pmos",    1.0,     0.13,    1),
    "xmn":    ("nmos",   16.5,     0.13,    4),
    "xmp":    ("pmos",   41.0,     0.13,    9),
    "xnh":    ("nmos",   14.7,     0.13,    3),
    "xph":    ("pmos",   28.0,     0.13,    6),
    "xnl1":   ("nmos",    6.9,     0.13,    2),
    "xpl1":   ("pmos",   25.0,     0.13,    5),
    "xnl2":   ("nmos",    8.5,     0.13,    2),
    "xpl2":   ("pmos",    8.9,     0.13,    2),
    "xcn":    ("cmim",   20.0,     20.0,    1),
    "xcp":    ("cmim",   20.0,     20.0,    1),
    "xchn":   ("cmim",   10.4,     10.4,    1),
    "xchp":   ("cmim",   12.9,     12.9,    1),
    "xcln":   ("cmim",    5.9,      5.9,    1),
    "xclp":   ("cmim",    9.3,      9.3,    1),
    "xc2n":   ("cmim",    6.7,      6.7,    1),
    "xc2p":   ("cmim",    6.7,      6.7,    1),
    "xcbn":   ("cmim",   26.0,     26.0,    1),
    "xcbp":   ("cmim",   26.0,     26.0,    1),
    "xcdec":  ("cmim",   70.0,     70.0,    2),
    "xrrn":   ("rppd",    0.5,    100.0,    1),
    "xrrp":   ("rppd",    0.5,    100.0,    1),
    "xrbn":   ("rppd",    0.5,     40.0,    1),
    "xrbp":   ("rppd",    0.5,     40.0,    1),
    "xrht":   ("rppd",    0.5,    106.0,    1),
    "xrhb":   ("rppd",    0.5,    136.0,    1),
    "xrhp":   ("rppd",    0.5,     30.0,    1),
    "xrln":   ("rppd",    0.5,     30.0,    1),
    "xrlp":   ("rppd",    0.5,     30.0,    1),
    "xr2n":   ("rppd",    0.5,     30.0,    1),
    "xr2p":   ("rppd",    0.5,     30.0,    1),
}

CORE = {
    # name      kind     w       l       ng/m
    "xmh":    ("nmos", 220.0,    0.13,  44),
    "xml":    ("nmos",  40.0,    0.13,  10),
    "xmf":    ("nmos", 100.0,    1.0,   20),
    "xmr":    ("nmos",  10.0,    1.0,    2),
    "xcr":    ("cmim",  73.0,    73.0,   5),
    "xrbl":   ("rppd",   1.0,   121.0,   1),
}

# Resistors are folded once. LVS counts the bend as ps + 2 w of length, the
# kit's model as ps + 2 weff / 1.85; each leg is cut by the mean of the two,
# so both stay within 0.8 % of the netlist's length from 30 um up.
LEG_SPACE = 0.18   # the PCell's ps


def leg(w, l):
    return snap((l - LEG_SPACE - w - (w + 0.006) / 1.85) / 2)


# MF and MR share one row of 5 um fingers of equal length and orientation:
# MR's two fingers sit symmetric about the centre, with a dummy at each end.
#   dummy | MF x5 | MR | MF x10 | MR | MF x5 | dummy
FOLLOWER = [("dummy", 1), ("mf", 5), ("mr", 1), ("mf", 10), ("mr", 1), ("mf", 5), ("dummy", 1)]

# ==============================================================================
# Floor plan
# ==============================================================================
# The pre-driver fills the column left of x = 78: one row of driver pairs at
# the bottom, a channel of Metal4 tracks above it, then the folded resistors
# and the small MIMs. The switches and the follower sit right of it under a
# grid of large MIM plates (decoupling and CR), whose Metal5 bottom plates
# form the VSS plane.

SLOT      = 80.0          # plate 73 um, Metal5 74.2 um, room for the top-plate islands
GRID_X    = 80.0
PLATE     = 4.0           # plate above its slot's corner
DRAIN_Y   = 7.0           # drain buses of the driver pairs
DRIVER_BUS = 1.5          # 1.2 mA of Metal1 with margin, three rows of cuts
GH_Y      = -0.8          # GH route under the pairs, 1 um wide past the axis
GL_Y      = 10.0          # GL route over the pairs
SWITCH_X  = 86.0
SWITCH_Y  = 10.5          # MH's top edge of diffusion, the SW bus just above
FOLLOW_X  = 110.0
RAIL_BAND = 1.0           # strapped half of the 2 um RAIL buses, 1.3 um clear of GH and FG
RAIL_SHEET = (90.0, -4.0) # Metal4 under the band from here, clear of the VSS rail
CR_ISLAND = 10.0          # CR top-plate islands, a row of 11 TopVia1 cuts
CR_DROP   = 4.0           # Metal4 from the upper CR row down to the band
ACTIV_GAP = 0.6           # between follower groups, Act.b 0.21 and M1.b 0.18 with margin
HEADS_Y   = 35.5          # origin of the folded resistors
BANK_X    = 1.0
BANK_PITCH = 2.5

# slot of every large plate, column and row
PLATES = {
    "xcdec_0": (0, 0), "xcdec_1": (0, 1),
    "xcr_0": (1, 0), "xcr_1": (2, 0), "xcr_2": (3, 0), "xcr_3": (1, 1), "xcr_4": (2, 1),
}

# pre-driver nets on Metal4 tracks, bottom to top: (y, width)
TRACK = {
    "vss":  (12.5, 1.0),
    "gn":   (14.0, 0.5), "gp":   (15.2, 0.5),
    "sx":   (16.4, 0.5),
    "bn":   (17.6, 0.5), "bp":   (18.8, 0.5),
    "ghn":  (20.0, 0.5), "ghp":  (21.2, 0.5),
    "lbn":  (22.4, 0.5), "lbp":  (23.6, 0.5),
    "glb":  (24.8, 0.5),
    "gln":  (26.0, 0.5), "glp":  (27.2, 0.5),
    "rfin": (28.4, 0.5),
    "vddd": (30.2, 1.0),
}

# driver pairs left to right: NMOS, PMOS, gate nets, output
PAIRS = [
    ("xmnr", "xmpr", ("bn", "bp"),   None),
    ("xmn",  "xmp",  ("gn", "gp"),   "sx"),
    ("xnl1", "xpl1", ("lbn", "lbp"), "glb"),
    ("xnh",  "xph",  ("ghn", "ghp"), "gh"),
    ("xnl2", "xpl2", ("gln", "glp"), "gl"),
]
PAIRS_X   = 2.0
PAIR_GAP  = 1.5           # NW.f 0.24 and Act.b 0.21, with margin
AXIS_GAP  = 0.6           # half the gap between the two halves of a pair

# folded resistors left to right, heads (a, b) and their nets
BANK = [
    ("xrrn", "vddd", "bn"), ("xrrp", "bp", "vss"),
    ("xrbn", "bn", "gn"),   ("xrbp", "bp", "gp"),
    ("xrht", "vddd", "ghn"), ("xrhb", "ghn", "vss"),
    ("xrhp", "bp", "ghp"),
    ("xrln", "bn", "lbn"),  ("xrlp", "bp", "lbp"),
    ("xr2n", "bn", "gln"),  ("xr2p", "bp", "glp"),
]

# Small MIMs in rows over the bank, left to right: gap before the plate, then
# the top and bottom plates' nets and drop positions from the plate's left
# edge. The coupling capacitors of the drivers, whose nets switch at the
# carrier, take the row nearest the channel, and the bias capacitors the
# farthest. A drop over the bank must fall between two resistors
# (x = 2.85 + 2.5 k), where check_drops finds no head; a top-plate drop needs
# 1.55 um from the plate's edge for its TopMetal1 tab. xcn has gn on its top
# plate: its Metal5 plate on xmn's gate was over the kit's cumulative antenna
# ratio (Ant.b, 217 against 200).
CAP_ROWS = [
    [("xchn", 1.0, ("sx",   1.85), ("ghn",  6.85)),
     ("xchp", 2.0, ("sx",   1.95), ("ghp",  6.95)),
     ("xcln", 2.0, ("sx",   2.05), ("lbn",  4.0)),
     ("xclp", 2.6, ("sx",   3.2),  ("lbp",  7.0)),
     ("xc2n", 2.0, ("glb",  1.7),  ("gln",  6.6)),
     ("xc2p", 2.0, ("glb",  1.7),  ("glp",  6.6))],
    [("xcp",  1.0, ("rfin", 4.35), ("gp",   11.85)),
     ("xcn",  2.0, ("gn",   2.35), ("rfin", 15.5))],
    [("xcbn", 1.0, ("bn",   9.35), ("vss",  16.85)),
     ("xcbp", 2.0, ("bp",   4.5),  ("vddd", 16.0))],
]
MIM_GAP   = 2.0           # Metal5 0.6 beyond each plate, M5.b 0.21, with margin
CAPS_Y    = 42.0
ROW_GAP   = 5.5           # room for the top-plate islands below each row

# The drivers' sources reach CDEC on two rails under the driver row, so their
# carrier current never runs on the Metal4 tracks of the channel: VSS on
# Metal4 and Metal5 into CDEC's bottom plate, VDDD on TopMetal1 into its top
# plate. Each source bus is strapped over its whole length and dropped to its
# rail on Metal3 as wide as the bus.
VSS_RAIL  = (-6.5, -1.0)  # Metal4 and Metal5
VDDD_RAIL = (-14.5, -8.5) # TopMetal1
VSS_TAB   = 8.0           # Metal5 from the VSS rail into the bottom plate
VDDD_TAB  = (12.0, 24.0)  # TopMetal1 from the VDDD rail into the top plate

# Signal routes, driving drop first, then the drops of the devices behind it
# and their gates. A gate loads its route with GATE_FF per um of width,
# rounded up from the kit model's gate capacitance of an on device at ss_cold
# (0.68 fF/um). Every route is held to a tenth of the fastest edge at ss_cold
# (GL's fall, 20 ps), GH to a tenth of its own fall (39 ps).
SIGNALS = [
    ("sx",  "xmn",  [("xchn", "xnh"), ("xchp", "xph"), ("xcln", "xnl1"), ("xclp", "xpl1")]),
    ("glb", "xnl1", [("xc2n", "xnl2"), ("xc2p", "xpl2")]),
    ("ghn", "xchn", [("xnh", "xnh")]),
    ("ghp", "xchp", [("xph", "xph")]),
    ("lbn", "xcln", [("xnl1", "xnl1")]),
    ("lbp", "xclp", [("xpl1", "xpl1")]),
    ("gln", "xc2n", [("xnl2", "xnl2")]),
    ("glp", "xc2p", [("xpl2", "xpl2")]),
    ("gn",  "xcn",  [("xmn", "xmn")]),
    ("gp",  "xcp",  [("xmp", "xmp")]),
]
GATE_FF     = 1.0
EDGE_PS     = 20.0
GH_EDGE_PS  = 39.0
ISLAND_OHM  = 2.2     # the single TopVia1 cut of a small MIM's top plate

# On-resistance at ss_cold in ohm um, full gate drive (sg13_lv, 0.13 um,
# 1.08 V and 0 C, 50 mV across the channel). MH and ML take the switch
# bench's 23 ohm each.
RON_N = 946.0
RON_P = 2665.0
RON_SWITCH = 23.0


# ==============================================================================
# PCell requests
# ==============================================================================

def requests():
    entries = []
    sizes = dict(PREDRIVER)
    sizes.update(CORE)
    for name, (kind, w, l, count) in sizes.items():
        if name in ("xmf", "xmr"):
            continue
        if kind in ("nmos", "pmos"):
            params = {"w": microns(w), "l": microns(l), "ng": count}
        elif kind == "cmim":
            params = {"w": microns(w), "l": microns(l)}
        else:
            params = {"w": microns(w), "l": microns(leg(w, l)), "b": 1}
        entries.append({"name": name, "pcell": kind, "params": params})

    # follower groups of 5 um fingers
    finger = CORE["xmf"][1] / CORE["xmf"][3]
    for count in (1, 5, 10):
        entries.append({"name": f"finger_{count}", "pcell": "nmos",
                        "params": {"w": microns(finger * count), "l": microns(CORE["xmf"][2]), "ng": count}})

    # ties, 1 um wide (NBL.a)
    entries.append({"name": "ptap", "pcell": "ptap1", "params": {"w": "1u", "l": "1u"}})
    entries.append({"name": "ntap", "pcell": "ntap1", "params": {"w": "1u", "l": "1u"}})
    return entries


# ==============================================================================
# Metal3 drops to the tracks
# ==============================================================================

DROPS = []
TAPS = []
TURN_Y = 36.6   # drops from the upper MIM rows turn from Metal3 to Metal5 here
NARROW = (0.3, 0.5)   # drop width and via pad of the bias nets over the bank
WIDE   = (0.5, 1.0)   # drops of the carrier's nets, four cuts a level where the pin allows


def series(counts):
    return sum(CUT_OHM[cut] / count for cut, count in counts.items())


def drop(top, net, pin, x, layer, turn=False, size=NARROW, owner=None):
    """Via stack on a pin at x, then a vertical line to the net's track.

    Drops from the driver row below the channel run on Metal3, those from
    the resistors and MIMs above it on Metal5, so the two sides never meet.
    turn=True runs Metal3 under the lower MIM row first, down to TURN_Y.
    owner names the device for the signal budget, which gets the drop's
    resistance from the pin to the track."""
    line_width, pad_width = size
    x0, y0, x1, y1 = pin
    if x1 - x0 < 2.5 and (layer != "Metal1" or size == WIDE):
        pad = pin
        x = (x0 + x1) / 2
    else:
        x = min(max(x, x0 + pad_width / 2), x1 - pad_width / 2)
        pad = (x - pad_width / 2, y0, x + pad_width / 2, y1)
    y_pin = (y0 + y1) / 2
    y_track = TRACK[net][0]
    below = y_pin < y_track
    line = "Metal3" if below else "Metal5"
    via(top, pad, layer, line)
    ohm = series(stack(pad, layer, line))
    for metal in ("Metal3", "Metal4", "Metal5"):
        DROPS.append((net, metal, *pad))
    if turn:
        ohm += SHEET["Metal3"] * abs(TURN_Y - y_pin) / line_width
        wire(top, net, "Metal3", [(x, y_pin), (x, TURN_Y)], line_width)
        DROPS.append((net, "Metal3", x - line_width / 2, TURN_Y, x + line_width / 2, y_pin))
        half = pad_width / 2
        bend = via(top, (x - half, TURN_Y - half, x + half, TURN_Y + half), "Metal3", "Metal5")
        ohm += series(stack(bend, "Metal3", "Metal5"))
        for metal in ("Metal3", "Metal4", "Metal5"):
            DROPS.append((net, metal, *bend))
        y_pin = TURN_Y
    wire(top, net, line, [(x, y_pin), (x, y_track)], line_width)
    low, high = sorted((y_pin, y_track))
    DROPS.append((net, line, x - line_width / 2, low, x + line_width / 2, high))
    # 0.8 um tall at most, 0.4 um clear of the next track's landing
    rise = min(pad_width, 0.8) / 2
    landing = (x - pad_width / 2, y_track - rise, x + pad_width / 2, y_track + rise)
    levels = ("Metal3", "Metal4") if below else ("Metal4", "Metal5")
    via(top, landing, *levels)
    ohm += SHEET[line] * abs(y_track - y_pin) / line_width + series(stack(landing, *levels))
    DROPS.append((net, "Metal4", *landing))
    DROPS.append((net, line, *landing))
    if owner is not None:
        TAPS.append((net, owner, x, ohm))
    return x


def check_drops():
    """Two drops of different nets on one metal closer than its space are a short."""
    clashes = []
    for index, (net, layer, x0, y0, x1, y1) in enumerate(DROPS):
        for other, layer_b, u0, v0, u1, v1 in DROPS[index + 1:]:
            if net != other and layer == layer_b and \
                    x0 < u1 + 0.21 and u0 < x1 + 0.21 and y0 < v1 + 0.21 and v0 < y1 + 0.21:
                clashes.append(f"{layer}: {net} at x {(x0 + x1) / 2:.2f} and {other} at x {(u0 + u1) / 2:.2f}")
    if clashes:
        sys.exit("orma_core: drops clash:\n  " + "\n  ".join(clashes))


def tracks(top, ends):
    """Each track spans its drops, and VSS and VDDD reach on to the plates."""
    for net, (y, width) in TRACK.items():
        xs = [x0 for n, _, x0, _, x1, _ in DROPS if n == net] + \
             [x1 for n, _, x0, _, x1, _ in DROPS if n == net]
        if net in ends:
            xs.append(ends[net])
        wire(top, net, "Metal4", [(min(xs), y), (max(xs), y)], width)


# ==============================================================================
# Strap budget
# ==============================================================================
# Every strap and cut group on a driver's, a switch's or the rail's current
# path, with the devices' terminals whose mean current it carries. Paths add
# their series resistance up against a tenth of the device's on-resistance.

STRAPS = []
PATHS = []


def strap(name, layer, size, carries):
    """size: width in um of a metal, or the cut count of a cut layer."""
    STRAPS.append({"name": name, "layer": layer, "size": round(size, 3),
                   "carries": carries, "limit_ma": round(em_limit(layer, size), 4)})


def cut_group(name, counts, carries):
    for cut, count in counts.items():
        strap(name, cut, count, carries)


def path(name, limit, parts):
    """parts: (layer, squares) for metal, (cut, count) for a cut group."""
    ohm = 0.0
    for layer, amount in parts:
        ohm += CUT_OHM[layer] / amount if layer in CUT_OHM else SHEET[layer] * amount
    PATHS.append((name, ohm, limit))


def report(folder):
    """Print the budgets and write the strap list for the EM table."""
    print(f"{'strap':28s} {'layer':10s} {'width/cuts':>10s} {'budget mA':>10s}  carries")
    for entry in STRAPS:
        print(f"{entry['name']:28s} {entry['layer']:10s} {entry['size']:10g} "
              f"{entry['limit_ma']:10.3f}  {' '.join(entry['carries'])}")
    print(f"\n{'path':28s} {'ohm':>8s} {'limit':>8s}")
    misses = []
    for name, ohm, limit in PATHS:
        print(f"{name:28s} {ohm:8.2f} {limit:8.2f}")
        if ohm > limit:
            misses.append(name)
    with open(os.path.join(folder, "straps.json"), "w") as handle:
        json.dump({"straps": STRAPS, "paths": [list(p) for p in PATHS]}, handle, indent=1)
    if misses:
        print("orma_core: over budget: " + ", ".join(misses))


# ==============================================================================
# Supply rails of the drivers
# ==============================================================================

def source_strap(top, device, net, instance, ron):
    """Source bus strapped to Metal3 over its length, dropped to its rail."""
    x0, y0, x1, y1 = device.pins["s"]
    bus = via(top, device.pins["s"], "Metal1", "Metal3")
    rail = VSS_RAIL if net == "vss" else VDDD_RAIL
    rect(top, "Metal3", x0, rail[0], x1, y1, net=net)
    landing = (x0, rail[0], x1, rail[1])
    via(top, landing, "Metal3", "Metal4" if net == "vss" else "TopMetal1")

    carries = [f"{instance}:s"]
    width = x1 - x0
    strap(f"{device.name} source bus", "Metal1", y1 - y0, carries)
    bus_cuts = stack(bus, "Metal1", "Metal3")
    cut_group(f"{device.name} source bus", bus_cuts, carries)
    strap(f"{device.name} source drop", "Metal3", width, carries)
    land_cuts = stack(landing, "Metal3", "Metal4" if net == "vss" else "TopMetal1")
    cut_group(f"{device.name} rail landing", land_cuts, carries)
    return list(bus_cuts.items()) + [("Metal3", (y1 - rail[1]) / width)] + list(land_cuts.items())


def rails(top, sources, cdec):
    """VSS and VDDD rails from the driver row into CDEC's plates."""
    plate, top_plate = cdec.pins["plate"], cdec.pins["top_plate"]
    left = min(device.pins["s"][0] for device, _, _, _ in sources)

    # VSS on Metal4 and Metal5 into the bottom plate
    vss = (left, VSS_RAIL[0], plate[0] + VSS_TAB, VSS_RAIL[1])
    via(top, vss, "Metal4", "Metal5")
    rect(top, "Metal5", plate[0], VSS_RAIL[0], plate[0] + VSS_TAB, plate[1] + 1.0, net="vss")

    # VDDD on TopMetal1 into the top plate
    tab0, tab1 = plate[0] + VDDD_TAB[0], plate[0] + VDDD_TAB[1]
    rect(top, "TopMetal1", left, VDDD_RAIL[0], tab1, VDDD_RAIL[1], net="vddd")
    rect(top, "TopMetal1", tab0, VDDD_RAIL[0], tab1, top_plate[1] + 2.0, net="vddd")

    sinks = [f"{instance}:s" for _, net, instance, _ in sources if net == "vss"]
    feeds = [f"{instance}:s" for _, net, instance, _ in sources if net == "vddd"]
    vss_height = VSS_RAIL[1] - VSS_RAIL[0]
    vddd_height = VDDD_RAIL[1] - VDDD_RAIL[0]
    strap("vss rail", "Metal4", vss_height, sinks)
    strap("vss rail", "Metal5", vss_height, sinks)
    strap("vss tab", "Metal5", VSS_TAB, sinks)
    strap("vddd rail", "TopMetal1", vddd_height, feeds)
    strap("vddd tab", "TopMetal1", tab1 - tab0, feeds)

    # each source's path to CDEC
    for device, net, instance, (ron, parts) in sources:
        x_mid = (device.pins["s"][0] + device.pins["s"][2]) / 2
        if net == "vss":
            run = (plate[0] + VSS_TAB / 2 - x_mid) / vss_height
            # Metal4 and Metal5 in parallel, the Via4 array along the rail
            rail = [("Metal4", run / 2), ("Metal5", (plate[1] - VSS_RAIL[1]) / VSS_TAB)]
        else:
            run = ((tab0 + tab1) / 2 - x_mid) / vddd_height
            rail = [("TopMetal1", run), ("TopMetal1", (top_plate[1] - VDDD_RAIL[1]) / (tab1 - tab0))]
        path(f"{device.name} source to CDEC", ron / 10, parts + rail)


# ==============================================================================
# Switches
# ==============================================================================

def switches(top, cells):
    """MH below ML with one shared SW bus; GH enters MH from below, GL ML from above."""
    mh = mos("xmh", cells["xmh"], bus=2.0, gate="d")
    mh.place(top, SWITCH_X, SWITCH_Y, flip="y")
    ml = mos("xml", cells["xml"], bus=2.0, gate="s", tap_cell=cells["ptap"])
    ml.place(top, SWITCH_X, mh.pins["s"][1] + ml.local["d"][3], flip="y")

    # SW, wide and short, from Metal1 to Metal4
    sw = via(top, mh.pins["s"], "Metal1", "Metal4")
    label(top, "sw", "Metal4", sw)

    # RAIL bus of MH, strapped up to the band over its half away from GH
    x0, _, x1, y1 = mh.pins["d"]
    via(top, (x0, y1 - RAIL_BAND, x1, y1), "Metal1", "Metal3")

    # gates strapped on Metal2 for the GH and GL routes
    via(top, mh.pins["g"], "Metal1", "Metal2")
    via(top, ml.pins["g"], "Metal1", "Metal2")

    # VSS bus of ML up to the Metal5 plane
    via(top, ml.pins["s"], "Metal1", "Metal5")
    return mh, ml


def switch_budget(mh, ml, cr, rail_y):
    """Straps and paths of MH to CR and ML to VSS; CR's nearest plate only."""
    x0, _, x1, y1 = mh.pins["d"]
    band = (x0, y1 - RAIL_BAND, x1, y1)
    mh_cuts = stack(band, "Metal1", "Metal4")
    sw_cuts = stack(mh.pins["s"], "Metal1", "Metal4")
    ml_cuts = stack(ml.pins["s"], "Metal1", "Metal5")
    tab = cr.pins["top"]
    tab_cuts = stack(tab, "Metal3", "Metal5")
    tab_cuts["TopVia1"] = int((tab[2] - tab[0] - 0.84 + 0.42) // 0.84)

    strap("MH rail bus", "Metal1", mh.pins["d"][3] - mh.pins["d"][1], ["xsw.xmh:d"])
    cut_group("MH rail strap", mh_cuts, ["xsw.xmh:d"])
    strap("MH sw bus", "Metal1", mh.pins["s"][3] - mh.pins["s"][1], ["xsw.xmh:s", "xsw.xml:d"])
    cut_group("MH sw strap", sw_cuts, ["xsw.xmh:s", "xsw.xml:d"])
    strap("ML vss bus", "Metal1", ml.pins["s"][3] - ml.pins["s"][1], ["xsw.xml:s"])
    cut_group("ML vss strap", ml_cuts, ["xsw.xml:s"])
    strap("rail sheet", "Metal4", rail_y[1] - RAIL_SHEET[1], ["xsw.xmh:d"])

    run = ((tab[0] + tab[2]) / 2 - (x0 + x1) / 2) / (rail_y[1] - RAIL_SHEET[1])
    rise = (rail_y[1] - tab[3]) / (tab[2] - tab[0])
    path("MH drain to CR", RON_SWITCH / 10,
         list(mh_cuts.items()) + [("Metal4", run), ("Metal3", rise)] + list(tab_cuts.items()))
    path("ML source to VSS", RON_SWITCH / 10, list(ml_cuts.items()))


# ==============================================================================
# Follower and replica
# ==============================================================================

def follower(top, cells, rail_y):
    """MF, MR and the dummies in one row of 5 um fingers, D F5 R F10 R F5 D."""
    x = FOLLOW_X
    y = rail_y[1] + 0.3
    chunks = []
    for index, (kind, count) in enumerate(FOLLOWER):
        name = {"dummy": f"xdum_{index}", "mf": f"xmf_{index}", "mr": f"xmr_{index}"}[kind]
        pcell = cells[f"finger_{count}"]
        if kind == "dummy":
            device = mos(name, pcell, bus=2.0, gate="s", tap_cell=cells["ptap"], dummy=True)
        else:
            device = mos(name, pcell, bus=2.0, gate="s")
        if index == 0:
            (bx0, _), (bx1, _) = device.cell.bounding_box()
            device.place(top, x + bx1, y, flip="x")
        else:
            device.place(top, x - pcell.bounding_box()[0][0], y)
        x = device.bbox()[2] + ACTIV_GAP
        chunks.append((kind, device))

    mf = [device for kind, device in chunks if kind == "mf"]
    mr = [device for kind, device in chunks if kind == "mr"]

    # MF: VDD drains, RAIL sources and FG gates on Metal3 bands, RAIL's over
    # the half of the source bus away from FG
    for device in mf:
        x0, _, x1, y1 = device.pins["s"]
        via(top, device.pins["d"], "Metal1", "Metal3")
        via(top, (x0, y1 - RAIL_BAND, x1, y1), "Metal1", "Metal3")
        via(top, device.pins["g"], "Metal1", "Metal3")
    left, right = mf[0].pins["s"][0], mf[-1].pins["s"][2]
    vdd = rect(top, "Metal3", left, mf[0].pins["d"][1], right, mf[0].pins["d"][3], net="vdd")
    fg = rect(top, "Metal3", left, mf[0].pins["g"][1], right, mf[0].pins["g"][3], net="fg")
    label(top, "vdd", "Metal3", vdd)
    label(top, "fg", "Metal3", fg)

    # MR: diode on Metal2 up to the G line, source down to the TAP line
    g_y, tap_y = vdd[3] + 2.0, 0.0
    for device in mr:
        gx = device.pins["g"][0] + 0.25
        tx = device.pins["s"][2] - 0.30   # its pad 0.27 um from the G wire (M2.e 0.24)
        via(top, (gx - 0.25, *device.pins["g"][1:2], gx + 0.25, device.pins["g"][3]), "Metal1", "Metal2")
        via(top, (gx - 0.25, device.pins["d"][1], gx + 0.25, device.pins["d"][3]), "Metal1", "Metal2")
        wire(top, "g", "Metal2", [(gx, device.pins["g"][1]), (gx, g_y)], 0.4)
        via(top, (tx - 0.25, device.pins["s"][1], tx + 0.25, device.pins["s"][3]), "Metal1", "Metal2")
        wire(top, "tap", "Metal2", [(tx, device.pins["s"][3]), (tx, tap_y)], 0.4)
    g_line = (mr[0].pins["g"][0] - 0.2, g_y - 0.3, mr[-1].pins["g"][0] + 0.7, g_y + 0.3)
    rect(top, "Metal2", *g_line, net="g")
    tap_line = (mr[0].pins["s"][2] - 0.8, tap_y - 0.3, mr[-1].pins["s"][2] + 0.1, tap_y + 0.3)
    rect(top, "Metal2", *tap_line, net="tap")
    label(top, "g", "Metal2", g_line)
    label(top, "tap", "Metal2", tap_line)

    # Substrate tie on the row's axis, midway between the drain bus and the G
    # line, stacked into CDEC's bottom plate (VSS). The ties beside the end
    # dummies alone leave the middle of the row 20.1 um from both, past
    # LU.b's 20 um; with this one no diffusion of the row is over 11.4 um
    # from a tie.
    xc = (mr[0].pins["s"][0] + mr[-1].pins["s"][2]) / 2
    yc = (vdd[3] + g_line[1]) / 2
    top.add(gdstk.Reference(cells["ptap"], (snap(xc - 0.5), snap(yc - 0.5))))
    via(top, (xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5), "Metal1", "Metal5")
    return chunks


# ==============================================================================
# Rail capacitor, decoupling and bleeder
# ==============================================================================

def plates(top, cells, rail_y, rail_straps):
    """Large plates on the grid; CR's top plates drop to RAIL, the decoupling's to VDDD."""
    side = CORE["xcr"][1]
    placed = {}
    for name, (column, row) in PLATES.items():
        x = GRID_X + column * SLOT + 1.2
        y = row * SLOT + PLATE
        kind = name.split("_")[0]
        top_at = {"xcr": side / 4, "xcdec": 3.7}[kind] if name != "xcdec_0" else None
        island = CR_ISLAND if kind == "xcr" else 2.0
        device = mim(name, cells[kind], top_at=top_at, island=island)
        device.place(top, x, y)
        placed[name] = device

    # CR top plates to the RAIL band on Metal3, through Metal4 from the upper row
    for name, device in placed.items():
        if not name.startswith("xcr"):
            continue
        pad = device.pins["top"]
        xm = (pad[0] + pad[2]) / 2
        if PLATES[name][1] == 0:
            rect(top, "Metal3", pad[0], pad[1], pad[2], rail_y[1], net="rail")
        else:
            wire(top, "rail", "Metal4", [(xm, pad[1]), (xm, rail_y[1] - RAIL_BAND / 2)], CR_DROP)

    # RAIL on a Metal4 sheet from MH to the last CR drop, with each RAIL strap
    # of MH and MF dropped onto it on its own. Magic's resistance extraction
    # builds a tree: beside a 1 um band of Via3 along the whole rail the sheet
    # was left as a dead end, and MH read 7.5 ohm from CR.
    for box in rail_straps:
        via(top, box, "Metal3", "Metal4")
    end = GRID_X + 3 * SLOT + 1.2 + side / 4 + CR_ISLAND / 2
    rect(top, "Metal4", RAIL_SHEET[0], RAIL_SHEET[1], end, rail_y[1], net="rail")
    label(top, "rail", "Metal4", (SWITCH_X + 10, RAIL_SHEET[1] + 1.0, SWITCH_X + 12, RAIL_SHEET[1] + 3.0))

    # VSS plane, bottom plates joined across the gaps
    for (a, b) in (("xcdec_0", "xcr_0"), ("xcr_0", "xcr_1"), ("xcr_1", "xcr_2"),
                   ("xcdec_1", "xcr_3"), ("xcr_3", "xcr_4")):
        pa, pb = placed[a].pins["plate"], placed[b].pins["plate"]
        rect(top, "Metal5", pa[2] - 1.0, pa[1] + 30.0, pb[0] + 1.0, pa[1] + 45.0, net="vss")
    for (a, b) in (("xcdec_0", "xcdec_1"), ("xcr_0", "xcr_3"), ("xcr_1", "xcr_4")):
        pa, pb = placed[a].pins["plate"], placed[b].pins["plate"]
        rect(top, "Metal5", pa[0] + 40.0, pa[3] - 1.0, pa[0] + 55.0, pb[1] + 1.0, net="vss")
    label(top, "vss", "Metal5", (GRID_X + 40, 40, GRID_X + 42, 42))

    # decoupling top plates joined on TopMetal1, one drop to the VDDD track
    # The VDDD pin sits on the join, so the filter feeds CDEC and the drivers'
    # rail directly; on the Metal4 track it put 8.4 ohm and a 17 mV drop at
    # ss_hot between RD and the drivers.
    lower, upper = placed["xcdec_0"].pins["top_plate"], placed["xcdec_1"].pins["top_plate"]
    rect(top, "TopMetal1", lower[0] + 20.0, lower[3] - 1.0, lower[0] + 40.0, upper[1] + 1.0, net="vddd")
    label(top, "vddd", "TopMetal1", (lower[0] + 28.0, lower[3] - 1.0, lower[0] + 32.0, upper[1] + 1.0))
    pad = placed["xcdec_1"].pins["top"]
    xm = (pad[0] + pad[2]) / 2
    wire(top, "vddd", "Metal4", [(xm, pad[1] + 0.5), (xm, TRACK["vddd"][0])], 1.0)
    return xm, placed


def bleeder(top, cells, rail_y):
    """RBL folded under CR, RAIL head to the band, VSS head up to the plane."""
    rbl = resistor("xrbl", cells["xrbl"])
    rbl.place(top, GRID_X + SLOT + 6.0, rail_y[1] + 3.0)
    a, b = rbl.pins["a"], rbl.pins["b"]
    via(top, a, "Metal2", "Metal3")
    rect(top, "Metal3", a[0], rail_y[1] - 0.5, a[2], a[3], net="rail")
    via(top, (a[0], rail_y[1] - RAIL_BAND, a[2], rail_y[1]), "Metal3", "Metal4")
    via(top, b, "Metal2", "Metal5")
    return rbl


# ==============================================================================
# Pre-driver
# ==============================================================================

def drivers(top, cells):
    """Mirror-symmetric split-gate pairs, NMOS left of the axis and PMOS right."""
    outputs = {}
    sources = []
    x = PAIRS_X
    for nname, pname, (ngate, pgate), out in PAIRS:
        nmos_ = mos(nname, cells[nname], bus=DRIVER_BUS, gate="d", tap_cell=cells["ptap"])
        pmos_ = mos(pname, cells[pname], bus=DRIVER_BUS, gate="d", tap_cell=cells["ntap"])
        (nx0, _), (nx1, _) = nmos_.cell.bounding_box()
        axis = x + (nx1 - nx0) + AXIS_GAP
        nmos_.place(top, axis - AXIS_GAP, DRAIN_Y - M1_SPACE - nmos_.height, flip="x")
        pmos_.place(top, axis + AXIS_GAP, DRAIN_Y - M1_SPACE - pmos_.height)
        x = pmos_.bbox()[2] + PAIR_GAP

        # sources and wells
        for device, net, ron in ((nmos_, "vss", RON_N), (pmos_, "vddd", RON_P)):
            instance = f"xpre.{device.name}"
            ron = ron / PREDRIVER[device.name][1]
            parts = source_strap(top, device, net, instance, ron)
            sources.append((device, net, instance, (ron, parts)))

        # diode replicas: drain and gate joined, one drop each
        if out is None:
            for device, net in ((nmos_, ngate), (pmos_, pgate)):
                g, d = device.pins["g"], device.pins["d"]
                xm = (g[0] + g[2]) / 2
                via(top, (xm - 0.25, d[1], xm + 0.25, d[3]), "Metal1", "Metal2")
                via(top, (xm - 0.25, g[1], xm + 0.25, g[3]), "Metal1", "Metal2")
                rect(top, "Metal2", xm - 0.25, d[1], xm + 0.25, g[3], net=net)
                drop(top, net, g, xm, "Metal1")
            continue

        # split gates
        for device, net in ((nmos_, ngate), (pmos_, pgate)):
            g = device.pins["g"]
            drop(top, net, g, (g[0] + g[2]) / 2, "Metal1", size=WIDE, owner=device.name)

        # output, drains joined on Metal2 across the axis
        for device in (nmos_, pmos_):
            via(top, device.pins["d"], "Metal1", "Metal2")
            carries = [f"xpre.{device.name}:d"]
            strap(f"{device.name} drain bus", "Metal1", DRIVER_BUS, carries)
            cut_group(f"{device.name} drain bus", stack(device.pins["d"], "Metal1", "Metal2"), carries)
            strap(f"{device.name} drain joint", "Metal2", DRIVER_BUS, carries)
        joint = rect(top, "Metal2", nmos_.pins["d"][0], nmos_.pins["d"][1],
                     pmos_.pins["d"][2], nmos_.pins["d"][3], net=out)
        if out in ("gh", "gl"):
            outputs[out] = (axis, joint)
        else:
            drop(top, out, (axis - 0.5, joint[1], axis + 0.5, joint[3]), axis, "Metal2", size=WIDE,
                 owner=nname)
    if x > SWITCH_X - 3.0:
        sys.exit(f"orma_core: the driver row ends at x {x:.1f}, into the GH and GL routes")
    return outputs, sources


def gate_routes(top, outputs, mh, ml):
    """GH and GL on Metal2, of similar length, into the switch gate straps."""
    axis, joint = outputs["gh"]
    y_mh = (mh.pins["g"][1] + mh.pins["g"][3]) / 2
    gh = [(axis, joint[3]), (axis, GH_Y), (SWITCH_X - 2.0, GH_Y), (SWITCH_X - 2.0, y_mh),
          (mh.pins["g"][0] + 0.5, y_mh)]
    wire(top, "gh", "Metal2", gh[:2], 0.5)
    wire(top, "gh", "Metal2", gh[1:], 1.0)
    axis, joint = outputs["gl"]
    # level with the lower edge of ML's gate bar, which is 0.3 um clear of
    # ML's VSS bus below it (M2.e 0.24 beside the wide route)
    y_ml = ml.pins["g"][1] + 0.25
    gl = [(axis, joint[1]), (axis, GL_Y), (SWITCH_X - 2.0, GL_Y), (SWITCH_X - 2.0, y_ml),
          (ml.pins["g"][0] + 0.5, y_ml)]
    wire(top, "gl", "Metal2", gl, 0.5)

    # each switch's gate strap is fed from one end, a third of it in series
    for net, points, widths, switch, width, edge in (
            ("GH", gh, [0.5] + [1.0] * 3, mh, CORE["xmh"][1], GH_EDGE_PS),
            ("GL", gl, [0.5] * 4, ml, CORE["xml"][1], EDGE_PS)):
        g = switch.pins["g"]
        ohm = sum(SHEET["Metal2"] * length(pair) / w for pair, w in zip(zip(points, points[1:]), widths))
        ohm += series(stack(g, "Metal1", "Metal2")) + SHEET["Metal2"] * (g[2] - g[0]) / (g[3] - g[1]) / 3
        PATHS.append((f"{net} route", ohm, edge / 10 / (width * GATE_FF * 1e-3)))
    return length(gh), length(gl)


def signal_budget():
    """Each coupled net from its driving drop to every gate behind it."""
    taps = {(net, owner): (x, ohm) for net, owner, x, ohm in TAPS}
    top_plates = {name: net_top for plates_ in CAP_ROWS for name, _, (net_top, _), _ in plates_}
    for net, source, sinks in SIGNALS:
        load = sum(PREDRIVER[gate][1] for _, gate in sinks) * GATE_FF * 1e-3
        x_s, ohm_s = taps[(net, source)]
        worst = 0.0
        for owner, _ in sinks + [(source, None)]:
            x_t, ohm_t = taps[(net, owner)]
            plate = ISLAND_OHM if top_plates.get(owner) == net else 0.0
            track = SHEET["Metal4"] * abs(x_t - x_s) / TRACK[net][1]
            worst = max(worst, ohm_s + track + ohm_t + plate)
        PATHS.append((f"{net} route", worst, EDGE_PS / 10 / load))


def length(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def bank(top, cells):
    """Folded resistors side by side, both heads down to the channel."""
    for index, (name, net_a, net_b) in enumerate(BANK):
        device = resistor(name, cells[name])
        device.place(top, BANK_X + index * BANK_PITCH, HEADS_Y)
        drop(top, net_a, device.pins["a"], 0, "Metal2")
        drop(top, net_b, device.pins["b"], 0, "Metal2")


def small_caps(top, cells):
    """Coupling and bias capacitors over the bank, plates dropped to the channel."""
    y = CAPS_Y
    for row, plates_ in enumerate(CAP_ROWS):
        x = 0.0
        for name, gap, (net_top, x_top), (net_bottom, x_bottom) in plates_:
            if x > 0 and gap < MIM_GAP:
                sys.exit(f"orma_core: {name} is {gap} um from its neighbour, under {MIM_GAP} um")
            device = mim(name, cells[name], top_at=x_top, bottom_at=x_bottom)
            device.place(top, x + gap, y)
            x = device.pins["mim"][2]
            for net, pin in ((net_top, "top"), (net_bottom, "bottom")):
                pad = device.pins[pin]
                drop(top, net, pad, (pad[0] + pad[2]) / 2, "Metal3", turn=row > 0,
                     size=WIDE if row < 2 else NARROW, owner=name)
        y += max(PREDRIVER[name][1] for name, *_ in plates_) + ROW_GAP


# ==============================================================================
# Top cell
# ==============================================================================

def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(BUILD, "orma_core.gds")
    cells = generate(requests(), os.path.join(BUILD, "pcells"))
    top = gdstk.Cell("orma_core")

    mh, ml = switches(top, cells)
    rail_y = (mh.pins["d"][1], mh.pins["d"][3])
    chunks = follower(top, cells, rail_y)
    rail_straps = [(device.pins[pin][0], rail_y[1] - RAIL_BAND, device.pins[pin][2], rail_y[1])
                   for device, pin in [(mh, "d")] + [(d, "s") for kind, d in chunks if kind == "mf"]]
    vddd_x, placed = plates(top, cells, rail_y, rail_straps)
    switch_budget(mh, ml, placed["xcr_0"], rail_y)
    bleeder(top, cells, rail_y)

    outputs, sources = drivers(top, cells)
    rails(top, sources, placed["xcdec_0"])
    gh, gl = gate_routes(top, outputs, mh, ml)
    bank(top, cells)
    small_caps(top, cells)
    check_drops()
    signal_budget()
    tracks(top, {"vss": GRID_X + 2.0, "vddd": vddd_x + 0.5})
    via(top, (GRID_X, TRACK["vss"][0] - 0.5, GRID_X + 2.0, TRACK["vss"][0] + 0.5), "Metal4", "Metal5")
    rfin = TRACK["rfin"]
    start = min(x0 for net, _, x0, _, _, _ in DROPS if net == "rfin")
    label(top, "rfin", "Metal4", (start, rfin[0] - 0.25, start + 2.0, rfin[0] + 0.25))
    print(f"orma_core: GH route {gh:.1f} um, GL route {gl:.1f} um")
    report(os.path.dirname(out) or ".")

    library = gdstk.Library("orma_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)


if __name__ == "__main__":
    main()
