# Bank layout

The bank of one tank (qlc_bank) is drawn by `layout/bank.py` with gdstk, and `make layout` writes `build/gds/qlc_bank.gds`. The script reads the unit MIMs, switches, bias resistors and drivers from `netlist/qlc_bank.spice`, which `scripts/bank_netlist.py` generates, so a change of unit counts or device sizes there is drawn by running it again. The bank's estimated bottom-plate loads are gone from the netlist, and its wiring now comes from the extraction.

![qlc_bank with its units shaded by bit](layout_bank.png)

The plot is made by `make layout-bank-plot` (`layout/plot_bank.py`) from the layout of the commit that carries it.

## Floorplan

The p array sits left of the axis and the n array right of it, each the mirror of the other. An array has 8 columns and 32 rows of unit MIMs (cap_mim_m3_1, 3.4 by 3.4 um, 5.0 um pitch), in a ring of dummy units. Between the two arrays lie the met3 trunks of each side and the switch column on the axis. The drivers and pass devices are in two rows below, and the wide bias resistors and the balance plates are above and below the arrays.

We place the units by quad orbits: the four cells (x, y), (-x, y), (x, -y) and (-x, -y) about the array's centre always belong to one bit, so a linear gradient in x or y leaves every bit's centroid at the centre. The central orbit holds bit 0, the two units of bit 1 and one spare. The other bits take whole orbits in order of size, those nearest the centre row first:

| Bit | Units a side | Rows from the centre |
|---|---|---|
| 0, 1 | 1, 2 | first, central orbit |
| 2, 3, 4 | 4, 8, 16 | first and second |
| 5 | 32 | third and fourth |
| 6 | 64 | fifth to eighth |
| 7 | 128 | ninth to sixteenth |

The small bits thus sit in the two channels next to the centre row, where their tracks, trunks and switches are shortest.

## Wiring

- Top plates: met4 over each unit's via3 array, a met4 strap along each row, out through the row's strap gap past the dummies to a 1 um met4 bus on the outer edge (p on the left, n on the right).
- Bottom plates: a met3 tab from each plate into the channel between two rows, via2 to the bit's met2 track, which runs to the bit's met3 trunk beside the array. Rows come in pairs around a channel, with a strap gap between pairs.
- Switches: one nfet row of up to 48 fingers of 4 um for each 48 fingers of a bit, centred on the axis. Its drain strip runs left to the bit's p trunk and its source strip right to the n trunk. The source and drain columns carry met1 only over the half of the finger next to their own strip.
- Bias resistors: res_high_po laid flat, bias end towards the axis, where the p and n resistors of a bit are joined across the column. Narrow resistors longer than 12 um are drawn as three segments in series, which LVS joins. The wide resistors of bits 6 and 7 lie beyond the arrays.
- Gates, bias nodes and vss run in met2 on the axis, over the switches, down to the driver rows, whose channel carries the code inputs, vsw, vdd and vss.
- Dummies have their plates tied together and to a met3 ring, which reaches vss through the vss trunk and the tap of one switch row. Spare cells are bare plates on a vss track.

## Carry balance

The wiring of a small bit does not shrink with its unit count, so its off capacitance a unit is higher than that of bit 7. A poly plate on each switch node of bit 6 (21.55 um a side) carries the excess of bits 0 to 5, and one on bit 7 (24.3 um a side) that of bits 0 to 6, so the 63 to 64 and 127 to 128 steps stay at one LSB. The sides are set in `layout/bank.py` from the measured steps, and must be set again when the floorplan changes. See `doc/failures/bank-layout-carry-steps.md`.

## Extraction

The figures of this section and the next were taken with a 3.5 um unit. The unit is now 3.4 um, which gives C(0) of 1.050 pF and C(255) of 3.372 pF at tt and steps of 0.998 and 0.996 LSB (bank bench at tt, signoff sim on the commit of the change), see the note on the top of the band with the tank drawn.


The block's own configuration, `signoff/qlc_bank.toml`, simulates Magic's netlist finger by finger. The whole-macro configuration simulates `build/extracted/qlc_bank.merged.spice`, in which `make extract` merges the fingers of each switch and splits them again into devices of 24 fingers, the schematic's 96 um switch (`doc/failures/bank-layout-merged-switch.md`). A bit's equal devices are written as one instance with m and mult, which ngspice evaluates once (`doc/failures/ci-time-80-minutes.md`).

| Figure | Value |
|---|---|
| Area | 52268 um2 |
| p (and n) to vss, outside the units | 69.7 fF |
| p (and n) to the bottom plates, outside the MIM device | 253.7 fF, about 1.0 fF a unit |
| Switch nodes to everything but the tank, bit 0 to 7 (p side) | 15.1, 24.7, 34.7, 46.5, 59.8, 90.2, 222.4, 388.2 fF |
| C(0), C(255) at tt | 1.067 pF, 3.559 pF (schematic 0.954, 3.397) |

The capacitances are from `build/extracted/qlc_bank.spice`. The switch-node figures include the balance plates of bits 6 and 7.

## Results at tt

| Bench | Figure | Schematic | Extracted |
|---|---|---|---|
| bank | step 63 to 64 | 0.998 LSB | 1.007 LSB |
| bank | step 127 to 128 | 1.001 LSB | 0.998 LSB |
| bank | Q at code 255 | 134.5 | 130.9 |
| bank_large | step 63 to 64, 127 to 128 | 1.006, 1.008 LSB | 1.013, 1.003 LSB |
| bank_large | settling | 0.096 LSB | 0.079 LSB |
| freq | f at code 0, code 255 | 2.098, 1.227 GHz | 2.012, 1.201 GHz |

At ss_hot the freq bench gives 1.939 GHz at code 0 (2.003 GHz with the schematic), so the 2.0 GHz stretch row is missed there, and at ff_cold 1.297 GHz at code 255 against at most 1.3 GHz (`doc/failures/bank-layout-code0-capacitance.md`).

Each figure comes from `signoff sim signoff/pufquadlc.toml BENCH --corner tt` on this commit, and on the commit before the bank was drawn for the schematic column.

## Ports

| Port | Label on |
|---|---|
| p, n | met4 buses, outer edges |
| code0 to code7 | met3 tracks of the driver channel |
| vsw, vdd, vss | met3 tracks of the driver channel |
