"""Plot of a layout's main layers (generated figure)."""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

STYLE = [
    ((64, 20), "#d9d2b0", 0.5, "nwell"),
    ((65, 20), "#3a9a3a", 0.6, "diffusion"),
    ((65, 44), "#1f6f1f", 0.6, "tap"),
    ((66, 20), "#c0392b", 0.6, "poly"),
    ((67, 20), "#8e44ad", 0.35, "li"),
    ((68, 20), "#2e86c1", 0.35, "metal 1"),
    ((69, 20), "#e67e22", 0.35, "metal 2"),
    ((70, 20), "#16a085", 0.3, "metal 3"),
    ((89, 44), "#7f8c8d", 0.4, "MIM"),
    ((71, 20), "#f1c40f", 0.25, "metal 4"),
]


def plot(gds, cell_name, png, title, window=None, width=7.0):
    library = gdstk.read_gds(gds)
    cell = next(cell for cell in library.top_level() if cell.name == cell_name)
    flat = cell.copy(cell.name + "_flat").flatten()
    (x0, y0), (x1, y1) = window or flat.bounding_box()
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for (layer, datatype), colour, alpha, name in STYLE:
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    gds, cell_name, png, title = sys.argv[1:5]
    window = None
    if len(sys.argv) > 5:
        x0, y0, x1, y1 = map(float, sys.argv[5].split(","))
        window = ((x0, y0), (x1, y1))
    plot(gds, cell_name, png, title, window)
