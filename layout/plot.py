#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py : picture of the core's layout from its GDS
# ------------------------------------------------------------------------------

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order and colour of each layer, bottom first
STYLE = [
    ((31, 0), "#d8d8a0", 0.5),   # NWell
    ((1, 0),  "#3c9a3c", 0.8),   # Activ
    ((5, 0),  "#c83c3c", 0.8),   # GatPoly
    ((8, 0),  "#3c6ec8", 0.5),   # Metal1
    ((10, 0), "#9a50c8", 0.4),   # Metal2
    ((30, 0), "#e0901e", 0.4),   # Metal3
    ((50, 0), "#1eb4b4", 0.35),  # Metal4
    ((67, 0), "#808080", 0.15),  # Metal5
    ((36, 0), "#b4783c", 0.15),  # MIM
    ((126, 0), "#f0d23c", 0.15), # TopMetal1
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    polygons = top.get_polygons(include_paths=True)
    figure, axes = plt.subplots(figsize=(12, 5.2), dpi=110)
    for key, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for text in top.labels:
        axes.annotate(text.text, text.origin, fontsize=8, color="black", weight="bold")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"orma_core, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
