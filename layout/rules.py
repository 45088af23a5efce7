#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py : wide-metal space and substrate-tie reach on the drawn core
# ------------------------------------------------------------------------------
# Two of the kit's layout rules, measured as the rules state them, since the
# kit's KLayout deck that the sign-off runs does not judge them in full:
#   Mn.e (Metal2 to Metal5): 0.24 um of space beside a line wider than
#        0.39 um, over a parallel run of more than 1.0 um;
#   LU.b: each part of N+Activ outside NWell within 20 um of a substrate
#        tie (P+ Activ outside NWell).
# The deck's LU.b passes a whole diffusion once any part of it is in reach.
# Its Mn.e separates the metal from the metal's own wide part with shielding,
# which finds nothing where both lines are wide (KLayout's separation check
# so built finds no pair in two 0.5 um lines 0.23 um apart). Notches within
# one shape are not checked here (the deck's Mn.b covers 0.21 um of them).

import math
import sys

import klayout.db as db

LAYER = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]

WIDE       = 0.39   # Mn.e: a line wider than this
WIDE_SPACE = 0.24   # needs this space
RUN        = 1.0    # over a parallel run longer than this
TIE_REACH  = 20.0   # LU.b
CIRCLE     = 64     # sides of the polygon inscribed in the reach circle
SAMPLES    = 40     # least grid points a side in the search for a farthest point
GRID_STEP  = 0.1    # um, the grid of that search on larger shapes


class Failed(Exception):
    pass


def um(value):
    return int(round(value * 1000))


def wide_space(region):
    """Violations of Mn.e in one metal, as (x, y, space um, run um), sorted.

    Each merged shape is paired with the shapes around it; a pair counts
    when its edge on the first shape lies along a part of it wider than WIDE,
    so a wide line is found beside a narrow one from either side."""
    merged = region.merged()
    half = um(WIDE / 2)
    wide = merged.sized(-half).sized(half) & merged
    found = {}
    for polygon in merged.each():
        own = db.Region(polygon)
        own_wide = wide & own
        if own_wide.is_empty():
            continue
        wide_edges = own_wide.edges() & own.edges()
        window = db.Region(polygon.bbox().enlarged(um(WIDE_SPACE), um(WIDE_SPACE)))
        others = merged.interacting(window).not_interacting(own)
        if others.is_empty():
            continue
        pairs = own.separation_check(others, um(WIDE_SPACE), False, db.Region.Projection,
                                     None, um(RUN) + 1, None)
        for pair in pairs.each():
            on_wide = db.Edges([pair.first]) & wide_edges
            if on_wide.is_empty():
                continue
            first, second = pair.first, pair.second
            if first.dx() == 0:
                run = min(max(first.p1.y, first.p2.y), max(second.p1.y, second.p2.y)) - \
                      max(min(first.p1.y, first.p2.y), min(second.p1.y, second.p2.y))
                space = abs(first.p1.x - second.p1.x)
            else:
                run = min(max(first.p1.x, first.p2.x), max(second.p1.x, second.p2.x)) - \
                      max(min(first.p1.x, first.p2.x), min(second.p1.x, second.p2.x))
                space = abs(first.p1.y - second.p1.y)
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            found[key] = (box.center().x / 1000, box.center().y / 1000, space / 1000, run / 1000)
    return sorted(found.values())


def tie_reach(activ, psd, nwell):
    """Parts of N+Activ outside NWell beyond TIE_REACH of every substrate tie,
    and the point of N+Activ farthest from the ties.

    Returns (parts, worst): parts as (x, y, distance um) at each part's point
    farthest from the ties, farthest first; worst as (x, y, distance um) over
    all N+Activ. The reach is the ties grown by a polygon inscribed in the
    circle, so it errs short by at most 1 - cos(pi / CIRCLE) of TIE_REACH
    (0.12 %)."""
    ties = ((activ & psd) - nwell).merged()
    nplus = ((activ - psd) - nwell).merged()
    if ties.is_empty():
        raise Failed("no substrate tie in the layout")
    if nplus.is_empty():
        raise Failed("no N+ Activ in the layout")
    radius = um(TIE_REACH)
    circle = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE))) for k in range(CIRCLE)]
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(db.Polygon(circle)))
    beyond = nplus - reach.merged()
    boxes = [tie.bbox() for tie in ties.each()]
    parts = sorted((farthest(part, boxes) for part in beyond.each()), key=lambda item: -item[2])
    worst = max((farthest(part, boxes) for part in nplus.each()), key=lambda item: item[2])
    return parts, worst


def farthest(polygon, boxes):
    """Point of a polygon farthest from every box, as (x, y, distance um),
    sought at its corners and on a grid of GRID_STEP, or of SAMPLES a side
    where that is finer."""
    box = polygon.bbox()
    columns = max(SAMPLES, math.ceil(box.width() / um(GRID_STEP)))
    rows = max(SAMPLES, math.ceil(box.height() / um(GRID_STEP)))
    points = list(polygon.each_point_hull())
    for i in range(columns + 1):
        for j in range(rows + 1):
            point = db.Point(box.left + box.width() * i // columns, box.bottom + box.height() * j // rows)
            if polygon.inside(point):
                points.append(point)
    worst = None
    for point in points:
        distance = min(box_distance(tie, point) for tie in boxes)
        if worst is None or distance > worst[2]:
            worst = (point.x, point.y, distance)
    return worst[0] / 1000, worst[1] / 1000, worst[2] / 1000


def box_distance(box, point):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return math.hypot(dx, dy)


def layers(gds, cell):
    """Flattened region of every layer in LAYER; a missing cell or layer fails."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Failed(f"unreadable layout {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise Failed(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    regions = {}
    for name, (number, datatype) in LAYER.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            raise Failed(f"{gds} has no {name} ({number}/{datatype})")
        # merged into a region of its own, which outlives the layout
        regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
        if regions[name].is_empty() and name != "NWell":
            raise Failed(f"{gds} has no {name} shapes in {cell}")
    return regions


def check(gds, cell):
    """Report lines and the count of violations."""
    regions = layers(gds, cell)
    lines, count = [], 0
    for metal in METALS:
        items = wide_space(regions[metal])
        count += len(items)
        number = metal[-1]
        lines.append(f"M{number}.e: {'PASS' if not items else 'FAIL'}, {len(items)} "
                     f"within {WIDE_SPACE} um of a line wider than {WIDE} um over more than {RUN} um")
        for x, y, space, run in items:
            lines.append(f"  at ({x:.3f}, {y:.3f}): {space:.3f} um over {run:.3f} um")
    items, (wx, wy, wd) = tie_reach(regions["Activ"], regions["pSD"], regions["NWell"])
    count += len(items)
    lines.append(f"LU.b: {'PASS' if not items else 'FAIL'}, {len(items)} parts of N+Activ "
                 f"beyond {TIE_REACH} um of a substrate tie; the farthest point is {wd:.2f} um "
                 f"from one, at ({wx:.3f}, {wy:.3f})")
    for x, y, distance in items:
        lines.append(f"  at ({x:.3f}, {y:.3f}): {distance:.2f} um")
    return lines, count


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: rules.py GDS CELL REPORT")
    gds, cell, report = sys.argv[1:4]
    try:
        lines, count = check(gds, cell)
    except Failed as error:
        lines, count = [f"rules: FAIL, {error}"], 1
    else:
        lines.append(f"rules: {'PASS' if count == 0 else 'FAIL'}, {count} violations ({cell}, {gds})")
    with open(report, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(0 if count == 0 else 1)


if __name__ == "__main__":
    main()
