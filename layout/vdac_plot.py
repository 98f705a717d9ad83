#!/usr/bin/env python3
# Makes doc/layout_vdac.png: the drawn DAC with its unit resistors shaded by the bit they serve.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vdac  # noqa: E402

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
    parser = argparse.ArgumentParser(description="Plots the drawn DAC with each unit resistor marked by its bit.")
    parser.add_argument("--netlist", type=Path, default=vdac.ROOT / "netlist/qlc_vdac.spice")
    parser.add_argument("--gds", type=Path, default=vdac.ROOT / "build/gds/qlc_vdac.gds")
    parser.add_argument("--out", type=Path, default=vdac.ROOT / "doc/layout_vdac.png")
    args = parser.parse_args()
    rows = vdac.build(args.netlist, args.gds)
    cell = vdac.gdstk.read_gds(args.gds).top_level()[0]

    figure, axes = plt.subplots(figsize=(6.5, 9), dpi=100)
    wanted = {vdac.LAYER[name]: colour for name, colour in OUTLINE.items()}
    for polygon in cell.polygons:
        colour = wanted.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(plt.Polygon(polygon.points, closed=True, fill=False, edgecolor=colour, linewidth=0.3))

    # DEVICES
    for row_name, placed in rows.items():
        for name, x, base, part in placed:
            colour, _ = SHADE[shade(name)]
            axes.add_patch(Rectangle((x, base + part.bottom), part.width, part.top - part.bottom,
                                     facecolor=colour, alpha=0.45, edgecolor="none"))
        axes.text(placed[-1][1] + placed[-1][3].width + 1.5, placed[0][2], row_name, fontsize=7, va="bottom")

    (left, bottom), (right, top) = cell.bounding_box()
    axes.set_xlim(left - 2, right + 14)
    axes.set_ylim(bottom - 2, top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("qlc_vdac, mirrored unit-resistor array")
    axes.legend(handles=[Patch(color=colour, alpha=0.6, label=label) for colour, label in SHADE.values()],
                loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
