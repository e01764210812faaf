import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

STYLE = [
    ((64, 20), "#c8e6c9", 1.0),
    ((65, 20), "#4caf50", 1.0),
    ((65, 44), "#8d6e63", 1.0),
    ((66, 20), "#e53935", 0.8),
    ((66, 13), "#880e4f", 1.0),
    ((68, 20), "#1e88e5", 0.35),
    ((69, 20), "#8e24aa", 0.35),
    ((70, 20), "#fb8c00", 0.45),
    ((89, 44), "#455a64", 0.6),
]


def main():
    source, target = sys.argv[1:3]
    cell = gdstk.read_gds(source).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)), dpi=110)
    for layer, colour, alpha in STYLE:
        axes.add_collection(PolyCollection(shapes.get(layer, []), facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=4, rotation=90, ha="center", va="bottom")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 4)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
