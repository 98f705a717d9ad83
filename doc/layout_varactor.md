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

Sign-off is `signoff run signoff/qlc_varactor.toml`, which passes DRC (the kit's KLayout deck and Magic's full rules), LVS (16 devices and 5 ports) and extraction, and the block row varactor_block_span_large (3.19 to 3.52 steps over the three corners, at least 1.5). The whole run takes 5 s, its extraction under 1 s.

| Figure | Value | Command |
|---|---|---|
| area (bounding box, 56.3 by 61.9 um) | 3,486 um2 | `signoff run signoff/qlc_varactor.toml` (qlc_varactor.area_um2) |
| wiring capacitance, whole block | 133.0 fF | the same (qlc_varactor.wiring_fF) |

Per net, from `build/extracted/qlc_varactor.spice` (both sides are equal to the last digit):

| Net | Total (fF) | To the other side of its MIM (fF) | To vss (fF) | To vtune (fF) |
|---|---|---|---|---|
| p, n | 32.3 | 28.7 (vpa and vpb) | 3.0 | 0.1 |
| vpa, vna | 24.8 | 14.4 (p) | 6.1 | 2.5 |
| vpb, vnb | 24.5 | 14.4 (p) | 7.0 | 2.3 |

About 14 fF of each tank-to-section capacitance is the MIM's own edge (met4 over the met3 plate outside capm), in parallel with the 0.32 pF device. The schematic's estimate of 3.0 fF per bottom plate is replaced by about 10 fF per section node, which includes the section wiring and the MOS straps. Magic assigns each section node 7.9 um2 of drain and source area where the diffusions drawn hold 5.3 um2, because a device whose source and drain are one net gets that net's whole area on its source as well as its own drain area. The simulated junction load is therefore pessimistic by about 2.6 um2 per section node.

The varactor bench at tt, from the schematic with its estimates and from the extraction (`signoff sim signoff/pufquadlc.toml varactor --corner tt`):

| Figure | Schematic | Extracted | Row |
|---|---|---|---|
| differential C at vtune 0.1 V | 23.0 fF | 32.7 fF | |
| differential C at vdd - 0.1 V | 59.1 fF | 67.2 fF | |
| margin_low_v | 0.737 V | 0.748 V | at least 0.56 |
| margin_high_v | 0.863 V | 0.852 V | at least 0.56 |
| dc_large_steps | 3.56 | 3.42 | at least 1.5 |

The whole macro with the varactor extracted (`signoff sim signoff/pufquadlc.toml BENCH --corner tt`), against the same benches on the varactor's schematic:

| Bench, figure | Schematic | Extracted | Row |
|---|---|---|---|
| freq, f_code0_ghz | 2.0982 | 2.0905 | at least 1.9 (2.0 stretch) |
| freq, f_code255_ghz | 1.2267 | 1.2253 | at most 1.4 (1.3 stretch) |
| freq at ss_hot, f_code0_ghz | 2.0029 | 1.9962 | the stretch row misses (doc/failures/varactor-extracted-stretch-top.md) |
| span, span_steps at codes 0, 127, 255 | 3.89, 6.26, 3.71 | 3.73, 6.08, 3.56 | at least 1.5 |
| core, loop_gain_code0 | 2.096 | 2.084 | at least 2 |
| core, loop_gain_code255 | 2.212 | 2.207 | at least 2 |

The other whole-macro benches at tt also meet their rows with the varactor extracted: top (I leads Q by 90.77 deg, div16 ratio 15.999), power (13.16 mW), startup (t90 112 to 128 ns, lead 90.8 deg), amplitude (0.715 to 0.862 V, recovery 0.38%), model (phase noise -117.6 dBc/Hz, agreement 0.28%), fll_model (58.5 ppm, 74,149 cycles, no band codes, DAC noise -138.4 dBc/Hz) and dac_step (2.94% against 10%).

The freq bench took 3.3 minutes with the varactor extracted and 3.5 minutes on its schematic. The whole-macro configuration simulates `build/extracted/qlc_varactor.merged.spice`, in which `make extract` writes each set of identical fingers (the same nets and the same drain and source sizes) as one instance with m and mult, 22 instances where Magic gives 36 (`doc/failures/ci-time-80-minutes.md`). The fingers are not merged into nf devices. The varactor's own configuration simulates Magic's netlist as it is.
