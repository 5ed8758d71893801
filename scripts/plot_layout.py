#!/usr/bin/env python3
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order and colour of the layers shown
LAYERS = [
    ((64, 18), "#d9d2e9"), ((64, 20), "#cfe2f3"), ((65, 20), "#93c47d"), ((65, 44), "#6aa84f"),
    ((66, 20), "#e06666"), ((68, 20), "#6fa8dc"), ((69, 20), "#f6b26b"), ((70, 20), "#8e7cc3"),
    ((89, 44), "#c27ba0"), ((71, 20), "#76a5af"),
]


def main(gds, png):
    """Draw the top cell of a GDS file into a PNG and return the extent shown, (x0, y0, x1, y1) in um."""
    cells = gdstk.read_gds(gds).top_level()
    if len(cells) != 1:
        raise SystemExit(f"{gds}: {len(cells)} top cells, expected one")
    cell = cells[0]
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=(6, 6), dpi=110)
    for key, colour in LAYERS:
        if key in by_layer:
            axes.add_collection(PolyCollection(by_layer[key], facecolors=colour, edgecolors="none", alpha=0.55))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cell.name)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return x0, y0, x1, y1


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
