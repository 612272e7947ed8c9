# ------------------------------------------------------------------------------
# plot_layout.py    PNG of the drawn slicer pair
# ------------------------------------------------------------------------------

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first: layer, colour, opacity, legend
LAYERS = [
    ((31, 0), "#c8c8c8", 0.35, "NWell"),
    ((1, 0),  "#2ca02c", 0.55, "Activ"),
    ((5, 0),  "#d62728", 0.70, "GatPoly"),
    ((8, 0),  "#1f77b4", 0.40, "Metal1"),
    ((10, 0), "#9467bd", 0.45, "Metal2"),
    ((30, 0), "#ff7f0e", 0.45, "Metal3"),
]


def plot(gds, png):
    library = gdstk.read_gds(gds)
    top = [cell for cell in library.top_level() if cell.name == "rx_slicer"][0]
    polygons = top.get_polygons()

    figure, axes = plt.subplots(figsize=(12, 3.0), dpi=120)
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("rx_slicer, slicer 0 left and slicer 1 right")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.3), ncol=len(LAYERS),
                fontsize=8, frameon=False)
    figure.savefig(png, bbox_inches="tight")


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_slicer.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/img/rx_slicer_layout.png")
