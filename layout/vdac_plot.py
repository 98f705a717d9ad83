#!/usr/bin/env python3
# Makes doc/layout_vdac.png: the drawn DAC with its unit resistors shaded by the bit they serve.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vdac  # noqa: E402
from plot import arguments, frame, layer_colours, outline, save  # noqa: E402

SHADE = {"7": ("#1f77b4", "bit 7"), "6": ("#ff7f0e", "bit 6"), "5": ("#2ca02c", "bit 5"), "4": ("#9467bd", "bit 4"),
         "ladder": ("#d62728", "bits 3 to 0"), "dummy": ("#7f7f7f", "dummy"), "device": ("#17becf", "transistor or MIM")}
OUTLINE = {"diff": "#2ca02c", "poly": "#9467bd", "capm": "#8c564b", "met3": "#bcbd22", "nwell": "#17becf"}


def shade(name):
    if name == "dummy":
        return "dummy"
    if name.startswith("xru"):
        return name[3]
    return "ladder" if name.startswith("xr") else "device"


def main():
    args = arguments("Plots the drawn DAC with each unit resistor marked by its bit.", "qlc_vdac", "layout_vdac.png")
    rows = vdac.build(args.netlist, args.gds)
    cell = vdac.gdstk.read_gds(args.gds).top_level()[0]

    figure, axes = plt.subplots(figsize=(6.5, 9), dpi=100)
    outline(axes, cell, layer_colours(OUTLINE), 0.3)

    # DEVICES
    for row_name, placed in rows.items():
        for name, x, base, part in placed:
            colour, _ = SHADE[shade(name)]
            axes.add_patch(Rectangle((x, base + part.bottom), part.width, part.top - part.bottom,
                                     facecolor=colour, alpha=0.45, edgecolor="none"))
        axes.text(placed[-1][1] + placed[-1][3].width + 1.5, placed[0][2], row_name, fontsize=7, va="bottom")

    frame(axes, cell, "qlc_vdac, mirrored unit-resistor array", right=14)
    axes.legend(handles=[Patch(color=colour, alpha=0.6, label=label) for colour, label in SHADE.values()],
                loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7)
    save(figure, args.out)


if __name__ == "__main__":
    main()
