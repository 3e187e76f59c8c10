"""Draws a built GDS as a PNG: python3 layout/plot_layout.py GDS PNG [x0 y0 x1 y1]."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity, drawn from the bottom up
LAYERS = [
    ((64, 20), "#c8c8c8", 0.35, "nwell"),
    ((65, 20), "#2e8b57", 0.6, "diff"),
    ((65, 44), "#6b8e23", 0.6, "tap"),
    ((66, 20), "#d62728", 0.55, "poly"),
    ((67, 20), "#9467bd", 0.35, "li"),
    ((68, 20), "#1f77b4", 0.45, "met1"),
    ((69, 20), "#ff7f0e", 0.45, "met2"),
    ((70, 20), "#17becf", 0.45, "met3"),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    window = [float(v) for v in sys.argv[3:7]] if len(sys.argv) >= 7 else None
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    if window:
        x0, y0, x1, y1 = window
    scale = 11.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 0.4, (y1 - y0) * scale + 0.6), dpi=110)
    for layer, colour, alpha, name in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    figure.text(0.01, 0.005, f"drawn by layout/plot_layout.py from {source}", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
