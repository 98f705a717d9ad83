#!/usr/bin/env python3
# Makes doc/layout_bank.png: the drawn bank with each unit MIM shaded by its bit.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank  # noqa: E402
from plot import arguments, frame, outline, save  # noqa: E402

OUTLINE = {(65, 20): "#2ca02c", (66, 20): "#9467bd", (71, 20): "#7f7f7f"}


def main():
    args = arguments("Plots the drawn bank with its units shaded by bit.", "qlc_bank", "layout_bank.png")
    plan = bank.build(args.netlist, args.gds)
    cell = bank.gdstk.read_gds(args.gds).top_level()[0]

    figure, axes = plt.subplots(figsize=(8, 7), dpi=90)
    outline(axes, cell, OUTLINE, 0.2)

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

    frame(axes, cell, "qlc_bank: p array left, n array right, switch column on the axis")
    axes.legend(handles=[Patch(color=colours(int(bit) / max(1, len(bits) - 1)), label=f"bit {bit}") for bit in bits],
                loc="upper right", fontsize=6, ncol=2)
    save(figure, args.out)


if __name__ == "__main__":
    main()
