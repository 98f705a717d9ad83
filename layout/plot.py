#!/usr/bin/env python3
# Makes doc/layout.png: the drawn core with its I, Q and dummy devices shaded.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402

SHADE = {"xsi": ("#1f77b4", "I"), "xsq": ("#d62728", "Q"), "dummy": ("#7f7f7f", "dummy")}
OUTLINE = {"diff": "#2ca02c", "poly": "#9467bd", "capm": "#8c564b", "met3": "#bcbd22", "nwell": "#17becf"}


# SHARED BY THE BLOCKS' PLOTS

def arguments(description, block, picture):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", type=Path, default=core.ROOT / f"netlist/{block}.spice")
    parser.add_argument("--gds", type=Path, default=core.ROOT / f"build/gds/{block}.gds")
    parser.add_argument("--out", type=Path, default=core.ROOT / f"doc/{picture}")
    return parser.parse_args()


def outline(axes, cell, colours, linewidth):
    """Polygons of the layers in colours, keyed by (layer, datatype), as outlines."""
    for polygon in cell.polygons:
        colour = colours.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(plt.Polygon(polygon.points, closed=True, fill=False, edgecolor=colour, linewidth=linewidth))


def layer_colours(names):
    return {core.LAYER[name]: colour for name, colour in names.items()}


def frame(axes, cell, title, right=2, top=2):
    """Axes in um around the cell, 2 um clear on the left and below."""
    (left, bottom), (x1, y1) = cell.bounding_box()
    axes.set_xlim(left - 2, x1 + right)
    axes.set_ylim(bottom - 2, y1 + top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title)


def save(figure, out):
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def main():
    args = arguments("Plots the drawn core with I and Q marked.", "qlc_core", "layout.png")
    rows = core.build(args.netlist, args.gds)
    library = core.gdstk.read_gds(args.gds)
    cell = library.top_level()[0]

    figure, axes = plt.subplots(figsize=(9, 6.5), dpi=100)
    outline(axes, cell, layer_colours(OUTLINE), 0.3)

    # DEVICES
    for row_name, placed, x0, x1 in rows:
        for tag, x, base, part in placed:
            colour, letter = SHADE[tag]
            axes.add_patch(Rectangle((x, base + part.bottom), part.width, part.top - part.bottom,
                                     facecolor=colour, alpha=0.35, edgecolor="none"))
            axes.text(x + part.width / 2, base + (part.top + part.bottom) / 2, letter, ha="center", va="center", fontsize=6)
        axes.text(x1 + 1.5, placed[0][2], row_name, fontsize=7, va="bottom")

    frame(axes, cell, "qlc_core, common-centroid array", right=14)
    axes.legend(handles=[Patch(color=colour, alpha=0.5, label=label) for colour, label in SHADE.values()], loc="upper left", fontsize=7)
    save(figure, args.out)


if __name__ == "__main__":
    main()
