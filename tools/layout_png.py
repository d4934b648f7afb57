"""Render the core's GDS to a small PNG for the datasheet."""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# DRAWING ORDER AND COLOURS
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 44), "tap", "#8d6e63"),
    ((65, 20), "diff", "#66bb6a"),
    ((66, 20), "poly", "#e53935"),
    ((67, 20), "li", "#7e57c2"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#fb8c00"),
]


def render(gds, png, width_px):
    library = gdstk.read_gds(gds)
    top = library.top_level()
    if len(top) != 1:
        sys.exit(f"{gds}: expected one top cell, found {len(top)}")
    cell = top[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    height_in = 6.0
    width_in = height_in * (x1 - x0) / (y1 - y0) + 1.2
    figure, axes = plt.subplots(figsize=(width_in, height_in), dpi=width_px / width_in)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        if not shapes:
            sys.exit(f"{gds}: no shapes on {name} ({layer}/{datatype})")
        alpha = 0.35 if name in ("met1", "met2", "nwell") else 0.8
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=6)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=width_px / width_in)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=420, help="image width in pixels")
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, arguments.width)


if __name__ == "__main__":
    main()
