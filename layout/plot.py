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


def main():
    parser = argparse.ArgumentParser(description="Plots the drawn core with I and Q marked.")
    parser.add_argument("--netlist", type=Path, default=core.ROOT / "netlist/qlc_core.spice")
    parser.add_argument("--gds", type=Path, default=core.ROOT / "build/gds/qlc_core.gds")
    parser.add_argument("--out", type=Path, default=core.ROOT / "doc/layout.png")
    args = parser.parse_args()
    rows = core.build(args.netlist, args.gds)
    library = core.gdstk.read_gds(args.gds)
    cell = library.top_level()[0]

    figure, axes = plt.subplots(figsize=(9, 6.5), dpi=100)
    wanted = {core.LAYER[name]: colour for name, colour in OUTLINE.items()}
    for polygon in cell.polygons:
        colour = wanted.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(plt.Polygon(polygon.points, closed=True, fill=False, edgecolor=colour, linewidth=0.3))

    # DEVICES
    for row_name, placed, x0, x1 in rows:
        for tag, x, base, part in placed:
            colour, letter = SHADE[tag]
            axes.add_patch(Rectangle((x, base + part.bottom), part.width, part.top - part.bottom,
                                     facecolor=colour, alpha=0.35, edgecolor="none"))
            axes.text(x + part.width / 2, base + (part.top + part.bottom) / 2, letter, ha="center", va="center", fontsize=6)
        axes.text(x1 + 1.5, placed[0][2], row_name, fontsize=7, va="bottom")

    (left, bottom), (right, top) = cell.bounding_box()
    axes.set_xlim(left - 2, right + 14)
    axes.set_ylim(bottom - 2, top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("qlc_core, common-centroid array")
    axes.legend(handles=[Patch(color=colour, alpha=0.5, label=label) for colour, label in SHADE.values()], loc="upper left", fontsize=7)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
