# Varactor layout

The varactor of one tank (qlc_varactor) is drawn by `layout/varactor.py`, which `make layout` runs to write `build/gds/qlc_varactor.gds`. The script reads the netlist each time it runs and groups its devices by section node: the MIM whose bottom plate is on the node, the MOS capacitors whose channel is on it, and the bias resistor that returns it to vss or vvar. A change of sizes, finger counts or the number of MOS capacitors in a section is drawn by a rerun. The p side is drawn once and the n side is its mirror image about a vertical axis, so every device and wire of p has an exact partner on n.

![qlc_varactor](layout_varactor.png)

The plot is made by `make layout-plot-varactor` (`layout/plot_varactor.py`).

## Floorplan

Each side has one column per section, the lower section (channel at vss) next to the axis and the upper section (channel at vvar) outside it. From the bottom up:

| Row | Contents |
|---|---|
| vvar rail | met2 across the block, under the resistors |
| bias resistors | each 100 um res_high_po folded into three series segments of 33.3 um, under its own MIM |
| tap strip | p+ tap on vss across the block |
| MOS capacitors | per side, from the axis out: lower section nfet_01v8 and nfet_01v8_lvt, upper section nfet_01v8 and nfet_01v8_lvt, then a two-finger dummy |
| MIMs | coupling MIMs, lower section inside, upper section outside |
| tank straps | met4 from both top plates of a side, labelled p and n |

The eight MOS capacitors sit in one row of 45 um centred on the axis, each p device beside its n partner's mirror position, so a gradient along the axis moves both sides alike and one across it moves them by no more than the row's width. Each device is drawn as fingers of at most 1.5 um (four of 1.43 um for the 5.72 um devices), whose shared drains take a third of the diffusion off the section node and whose short gates cut the gate resistance. LVS merges the fingers back into the schematic's one device. The low-threshold devices carry their own lvtn box. The resistors are folded to fit under the 13.1 um MIM columns, with an odd segment count so that the section end comes out at the top and the rail end at the bottom. LVS merges the segments back into one resistor. The kit's model gives each segment its own end resistance of about 0.66 kohm, so the folded resistor reads 1.3 kohm (1.2%) above one straight bar.

## Wiring

Each section node is one vertical met2 line in its column, from the resistor's top bar through the source and drain bars of its devices to a via2 on a met3 tab below its MIM. Where a section's devices lie outside its column, the script adds a met3 jog just under the MIM row that carries the node out to the line. The present row is wide enough that neither section needs one. The gate straps of all eight devices form one met1 strap on vtune. The top plates leave upward on 1 um met4 tabs to a met4 strap per side, which keeps the tank nets off every other layer and away from the section nodes.

## Ports

| Port | Label on |
|---|---|
| p, n | met4 tank straps, left and right |
| vtune | met1 gate strap, on the axis |
| vss | met1 tap strip, on the axis |
| vvar | met2 rail, on the axis |

## Results

Sign-off is `signoff run signoff/qlc_varactor.toml`, which passes DRC (the kit's KLayout deck and Magic's full rules), LVS (16 devices and 5 ports), extraction and the block row varactor_block_span_large (3.15 to 3.48 steps over the three corners, at least 1.5). The whole run takes 5 s.

| Figure | Value | Command |
|---|---|---|
| area (bounding box, 56.3 by 66.2 um) | 3,727 um2 | `signoff run signoff/qlc_varactor.toml` (qlc_varactor.area_um2) |
| wiring capacitance, whole block | 125.5 fF | the same (qlc_varactor.wiring_fF) |

Per net, from `build/extracted/qlc_varactor.spice` (both sides are equal to the last digit):

| Net | Total fF | To the section nodes (fF) | Rest (fF) |
|---|---|---|---|
| p, n | 32.3 | 28.7 | 3.6, of which 3.0 to vss |
| vpa, vna | 24.6 | 14.4 to p | 10.2, of which 6.2 to vss and 1.6 to vtune |
| vpb, vnb | 25.6 | 14.4 to p | 11.2, of which 8.4 to vss and 1.5 to vtune |

About 14 fF of each tank-to-section capacitance is the MIM's own edge (met4 over the met3 plate outside capm), in parallel with the 0.32 pF device. The schematic's estimate of 3.0 fF per bottom plate is replaced by 10 to 11 fF per section node, which includes the jog, the resistor's first segment and the MOS wiring. Magic also assigns each section node 12.7 um2 of drain and source area where the four diffusions drawn hold 8.5 um2, because a device whose source and drain are one net gets that net's whole area on its source as well as its own drain. The simulated junction load is therefore pessimistic by about 4 um2 per section node.

The varactor bench at tt, from the schematic with its estimates and from the extraction (`signoff sim signoff/pufquadlc.toml varactor --corner tt`):

| Figure | Schematic | Extracted | Row |
|---|---|---|---|
| differential C at vtune 0.1 V | 23.0 fF | 36.8 fF | |
| differential C at vdd - 0.1 V | 59.1 fF | 70.9 fF | |
| margin_low_v | 0.737 V | 0.742 V | at least 0.56 |
| margin_high_v | 0.863 V | 0.858 V | at least 0.56 |
| dc_large_steps | 3.56 | 3.36 | at least 1.5 |

The whole macro at tt with the varactor extracted (`signoff sim signoff/pufquadlc.toml BENCH --corner tt`), against the same benches before the change:

| Bench, figure | Before | After | Row |
|---|---|---|---|
| freq, f_code0_ghz | 2.0982 | 2.0871 | at least 1.9 (2.0 stretch) |
| freq, f_code255_ghz | 1.2267 | 1.2247 | at most 1.4 (1.3 stretch) |
| span, span_steps at codes 0, 127, 255 | 3.89, 6.26, 3.71 | 3.67, 5.98, 3.51 | at least 1.5 |
| core, loop_gain_code0 | 2.096 | 2.083 | at least 2 |
| core, loop_gain_code255 | 2.212 | 2.205 | at least 2 |
