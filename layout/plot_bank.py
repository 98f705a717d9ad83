#!/usr/bin/env python3
# Makes doc/layout_bank.png: the drawn bank with each unit MIM shaded by its bit.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank  # noqa: E402

OUTLINE = {(65, 20): "#2ca02c", (66, 20): "#9467bd", (71, 20): "#7f7f7f"}


def main():
    parser = argparse.ArgumentParser(description="Plots the drawn bank with its units shaded by bit.")
    parser.add_argument("--netlist", type=Path, default=bank.ROOT / "netlist/qlc_bank.spice")
    parser.add_argument("--gds", type=Path, default=bank.ROOT / "build/gds/qlc_bank.gds")
    parser.add_argument("--out", type=Path, default=bank.ROOT / "doc/layout_bank.png")
    args = parser.parse_args()
    plan = bank.build(args.netlist, args.gds)
    cell = bank.gdstk.read_gds(args.gds).top_level()[0]

    figure, axes = plt.subplots(figsize=(8, 7), dpi=90)
    for polygon in cell.polygons:
        colour = OUTLINE.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(plt.Polygon(polygon.points, closed=True, fill=False, edgecolor=colour, linewidth=0.2))

    # UNITS BY BIT
    colours = plt.get_cmap("viridis")
    bits = sorted({bit for bit in plan["cells"].values() if bit != "vss"}, key=int)
    half = plan["side"] / 2
    for (column, row), bit in plan["cells"].items():
        if bit == "vss":
            continue
        colour = colours(int(bit) / max(1, len(bits) - 1))
        for sign in (1, -1):
            x = sign * plan["column_x"][column + 1]
            axes.add_patch(Rectangle((x - half, plan["row_y"][row] - half), 2 * half, 2 * half, facecolor=colour, edgecolor="none"))

    (left, bottom), (right, top) = cell.bounding_box()
    axes.set_xlim(left - 2, right + 2)
    axes.set_ylim(bottom - 2, top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("qlc_bank: p array left, n array right, switch column on the axis")
    axes.legend(handles=[Patch(color=colours(int(bit) / max(1, len(bits) - 1)), label=f"bit {bit}") for bit in bits],
                loc="upper right", fontsize=6, ncol=2)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
