#!/usr/bin/env python3
"""hopjit layout plots"""

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom first: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#d8d8a0", 0.5),   # NWell
    ((1, 0), "#3c9c3c", 0.8),    # Activ
    ((5, 0), "#c03030", 0.8),    # GatPoly
    ((8, 0), "#3050c0", 0.45),   # Metal1
    ((10, 0), "#8040c0", 0.45),  # Metal2
    ((30, 0), "#40a0a0", 0.35),  # Metal3
    ((50, 0), "#e08020", 0.55),  # Metal4
    ((67, 0), "#606060", 0.55),  # Metal5
]


def plot(gds, png, width_in):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(width_in, width_in * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for key, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(top.name)
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    plot(folder / "hopjit_tile.gds", "doc/tile.png", 8)
    plot(folder / "hopjit_core.gds", "doc/core.png", 8)


if __name__ == "__main__":
    main()
