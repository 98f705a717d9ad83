#!/usr/bin/env python3
# Makes doc/layout_varactor.png: the drawn varactor of one tank, layer by layer.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import varactor  # noqa: E402

LAYERS = {"diff": "#2ca02c", "poly": "#9467bd", "met1": "#1f77b4", "met2": "#ff7f0e", "met3": "#bcbd22",
          "capm": "#8c564b", "met4": "#d62728"}
LVT = ("lvtn", varactor.LVTN, "#17becf")


def main():
    parser = argparse.ArgumentParser(description="Plots the drawn varactor.")
    parser.add_argument("--netlist", type=Path, default=core.ROOT / "netlist/qlc_varactor.spice")
    parser.add_argument("--gds", type=Path, default=core.ROOT / "build/gds/qlc_varactor.gds")
    parser.add_argument("--out", type=Path, default=core.ROOT / "doc/layout_varactor.png")
    args = parser.parse_args()
    cell = varactor.build(args.netlist, args.gds)

    figure, axes = plt.subplots(figsize=(6, 7), dpi=100)
    colours = {core.LAYER[name]: colour for name, colour in LAYERS.items()} | {LVT[1]: LVT[2]}
    for polygon in cell.polygons:
        colour = colours.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(plt.Polygon(polygon.points, closed=True, fill=False, edgecolor=colour, linewidth=0.4))
    for text in cell.labels:
        axes.text(text.origin[0], text.origin[1] + 0.6, text.text, fontsize=7, ha="center", va="bottom")

    (left, bottom), (right, top) = cell.bounding_box()
    axes.set_xlim(left - 2, right + 2)
    axes.set_ylim(bottom - 2, top + 3)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("qlc_varactor, p side left, n side mirrored right")
    handles = [Line2D([], [], color=colour, label=name) for name, colour in LAYERS.items()]
    handles.append(Line2D([], [], color=LVT[2], label=LVT[0]))
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
