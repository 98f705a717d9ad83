#!/usr/bin/env python3
# Makes doc/layout_varactor.png: the drawn varactor of one tank, layer by layer.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

sys.path.insert(0, str(Path(__file__).resolve().parent))
import varactor  # noqa: E402
from plot import arguments, frame, layer_colours, outline, save  # noqa: E402

LAYERS = {"diff": "#2ca02c", "poly": "#9467bd", "met1": "#1f77b4", "met2": "#ff7f0e", "met3": "#bcbd22",
          "capm": "#8c564b", "met4": "#d62728"}
LVT = ("lvtn", varactor.LVTN, "#17becf")


def main():
    args = arguments("Plots the drawn varactor.", "qlc_varactor", "layout_varactor.png")
    cell = varactor.build(args.netlist, args.gds)

    figure, axes = plt.subplots(figsize=(6, 7), dpi=100)
    outline(axes, cell, layer_colours(LAYERS) | {LVT[1]: LVT[2]}, 0.4)
    for text in cell.labels:
        axes.text(text.origin[0], text.origin[1] + 0.6, text.text, fontsize=7, ha="center", va="bottom")

    frame(axes, cell, "qlc_varactor, p side left, n side mirrored right", top=3)
    handles = [Line2D([], [], color=colour, label=name) for name, colour in LAYERS.items()]
    handles.append(Line2D([], [], color=LVT[2], label=LVT[0]))
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    save(figure, args.out)


if __name__ == "__main__":
    main()
