"""Layout plot of a drawn cell"""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom up
LAYERS = [
    ((31, 0), "NWell", "#d9d2e9"),
    ((1, 0), "Activ", "#6aa84f"),
    ((14, 0), "pSD", "#f6b26b"),
    ((5, 0), "GatPoly", "#cc0000"),
    ((128, 0), "PolyRes", "#990000"),
    ((8, 0), "Metal1", "#3d85c6"),
    ((10, 0), "Metal2", "#e69138"),
    ((30, 0), "Metal3", "#674ea7"),
    ((50, 0), "Metal4", "#38761d"),
    ((67, 0), "Metal5", "#c27ba0"),
    ((36, 0), "MIM", "#76a5af"),
    ((126, 0), "TopMetal1", "#bf9000"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/core.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"))
    arguments = parser.parse_args()

    # flatten the top cell
    library = gdstk.read_gds(arguments.gds)
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f"expected one top cell in {arguments.gds}, found {len(top)}")
    cell = top[0].copy("flat").flatten()
    print(f"plot: {len(cell.polygons)} polygons in {top[0].name}")

    # size the figure for the cell's aspect, with room for the legend
    (x0, y0), (x1, y1) = cell.bounding_box()
    if arguments.window:
        x0, y0, x1, y1 = arguments.window
    figure, axes = plt.subplots(figsize=(10, max(4.6, 7.8 * (y1 - y0) / (x1 - x0) + 1.0)), dpi=100)

    # draw each layer
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, alpha=0.45,
                                           linewidths=0.2, label=name))
    # Label only the top cell's own pins, since a macro would repeat every port of its blocks
    for label in top[0].labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=8, ha="left", va="center", weight="bold")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    print(f"plot: wrote {arguments.out}")


if __name__ == "__main__":
    main()
