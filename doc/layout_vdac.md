# Tuning DAC layout

The tuning DAC (qlc_vdac) is drawn by `layout/vdac.py`, which `make layout` runs to write `build/gds/qlc_vdac.gds`. Like the core's script, it reads every device's size and connection from `netlist/qlc_vdac.spice` each time it runs, so a change of a size or of a leg's unit count is drawn by a rerun. It reuses the device drawings of `layout/core.py` (transistor, resistor, MIM) and places them in three rows with a routing channel between each two.

![qlc_vdac with its units shaded by bit](layout_vdac.png)

The plot is made by `make layout-plot-vdac` (`layout/vdac_plot.py`).

## Floorplan

| Row, from the bottom | Devices | Stubs go to |
|---|---|---|
| switch | filter MIM xcf, mode switch xswn and xswp (low threshold), mode inverter, the eight input inverters | channel 0, above |
| array | the 28 unit resistors of res_high_po (w 0.69, l 270) and two dummies at each end | bottom ends to channel 0, top ends to channel 1 |
| drivers | the termination switch and the eight gated leg drivers, each bit's four devices side by side | channel 1, below |

The mode switch and the MIM sit at the bottom, where vtune_int and the vtune pin have their tracks, and every control input is labelled in channel 0 along the bottom edge. The drivers sit above the array, where the top end of every leg lands, so each leg net is one met3 track in channel 1. Neighbouring bits are mirrored (p p n n, then n n p p), so two stacks share an n-well or a substrate tap strip.

## Resistor array

Each unit is one straight resistor, 270 um long, as in the netlist. A folded unit would carry its bends into the extraction and into LVS, where a bent resistor drawn without a PCell may read up to 2 w longer per bend. Series pieces would need a different netlist. Straight units keep l exactly 270 um in both, and every unit has the same surroundings. The cost is the array's height, 290 um.

The units are mirrored in pairs about the array's centre, so the centroid of each bit's legs lies on the centre and a linear gradient across the array moves every bit's conductance alike. From the centre outward, one half of the array holds:

| Position | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15, 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| left | xru4_0 | bit 7 | xrs1 | bit 6 | xrl0a | bit 7 | xrl1a | bit 5 | bit 7 | xrl2a | bit 6 | xrl3a | bit 7 | xrta | dummy |
| right | xrs0 | bit 7 | xrs2 | bit 6 | xrl0b | bit 7 | xrl1b | bit 5 | bit 7 | xrl2b | bit 6 | xrl3b | bit 7 | xrtb | dummy |

- Bits 7, 6 and 5 have 8, 4 and 2 units, spread evenly over the half and mirrored, so each has its centroid on the centre.
- Each 2R leg of the lower ladder (xrl0a with xrl0b, and so on, and the termination xrta with xrtb) is mirrored whole.
- The single unit of bit 4 sits next to the centre, mirrored with one series unit of the ladder, and the other two series units are mirrored with each other.

The script finds these groups from the netlist's connections: a unit between a leg net and vtune_int belongs to that leg, and two units whose shared node reaches nothing else form a 2R leg. `tests/test_vdac_layout.py` solves the ladder with ideal drivers and each unit scaled by a gradient of 0.1% per um (10% over the array). The drawn order keeps the worst DNL at -0.016 LSB, where the netlist's order would give -2.0 LSB. A gradient along the resistors' length moves every unit alike.

The dummies have both ends on vss, so LVS drops them. A p+ tap strip on vss runs under the array.

## Wiring

Each pin (a transistor's source, drain or gate strip, a resistor's end bar, a tap strip) drops a met2 stub to its net's met3 track in the adjacent channel. The stubs of one row take distinct 0.6 um slots. In a channel, the tracks of nets that only the lower row uses come first, then the nets of both rows, then the nets of the upper row only. A stub from below never rises past the middle band, so the two rows may use the same slot unless both stubs go to it. Tracks whose spans do not overlap share a row. A net used in both channels (vdd, vss, fll, fllb, db0 to db7, lad1, lad2 and vtune_int) has a met2 trunk on the left, in x that no stub of the switch or driver rows uses.

A transistor alone in its tap strip is drawn 2.8 um wide, which gives it four slots. The low-threshold switch devices are covered by lvtn reaching at least 0.3 um past their diffusion.

## Ports

All ports are labelled on met3 (pin 70/16) in the top cell.

| Port | Label on |
|---|---|
| vtune, vtune_int, fll, dac0 to dac7 | tracks of channel 0, at the bottom |
| vdd, vss | tracks of channel 0 (their trunks join channel 1) |

## Results

Sign-off is `signoff run signoff/qlc_vdac.toml`. It passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction, and its row vdac_block_dnl on `benches/vdac_block.sp`, a DC deck of the DAC alone. The row's limit is the one of vdac_dnl, -0.5 LSB. The whole run takes 15 s, of which the extraction takes 1 s.

| Figure | Value | Command |
|---|---|---|
| area (bounding box, 123.4 by 349.6 um) | 43,126 um2 | `signoff run signoff/qlc_vdac.toml` (qlc_vdac.area_um2) |
| wiring capacitance, whole DAC | 1,411 fF | `signoff run signoff/qlc_vdac.toml` (qlc_vdac.wiring_fF) |
| vdac_block_dnl, tt / ss_cold / ff_hot | -0.048 / -0.056 / -0.244 LSB | `signoff run signoff/qlc_vdac.toml` |
| the same on the schematic, ff_hot | -0.242 LSB | `signoff sim signoff/qlc_vdac.toml vdac_block --corner ff_hot --schematic` |

The capacitance on the main nets of the extraction, summed over every capacitor that touches the net (`make extract`, `build/extracted/qlc_vdac.merged.spice`):

| Net | fF | Net | fF |
|---|---|---|---|
| vtune_int | 156 | leg7 | 55 |
| vtune | 16 | leg6 | 36 |
| lad1 | 80 | leg5 | 25 |
| lad2 | 66 | leg0 | 20 |
| fllb | 132 | db7 | 118 |
| fll | 110 | db0 | 79 |

The nets with trunks, which run the array's full height, carry most of it. On vtune_int the 156 fF adds 30% to the 0.5 pF filter, and on the ladder nodes lad1 and lad2 it gives time constants near 10 ns against the 320 ns that the settling row allows.

The whole-macro configuration simulates the extraction with the drivers' fingers merged (`make extract`, through the DAC's `extracted` key). The DAC bench at tt runs in 21 s on it, against 40 s on Magic's netlist with every finger and 25 s on the schematic.

| Figure at tt | Schematic | Extracted | Command |
|---|---|---|---|
| vdac_dnl | -0.0485 LSB | -0.0485 LSB | `signoff sim signoff/pufquadlc.toml vdac --corner tt` |
| vdac_dnl_sigma, 30 samples | 0.0386 LSB | 0.0418 LSB | the same |
| vdac_inl | 0.1403 LSB | 0.1403 LSB | the same |
| vdac_settle | 0.0011 LSB | 0.0010 LSB | the same |
| vdac_current | 60.87 uA | 60.87 uA | the same |
| vdac_off_current | 0.0040 uA | 0.0040 uA | the same |
| vdac_switch | 0.392 kohm | 0.392 kohm | the same |
| f_code0 | 2.0982 GHz | 2.0982 GHz | `signoff sim signoff/pufquadlc.toml freq --corner tt` |
| f_code255 | 1.22669 GHz | 1.22673 GHz | the same |

The planted fault vdac_msb (bit 7 with seven units) now rebuilds the layout and the merged extraction (`make layout extract`). With it the DAC bench at tt gives a DNL of -16.98 LSB on the extraction.

## Wire resistance

The rows are judged on the capacitance-only extraction, as for the core. Magic's resistance extraction (`parasitics = "rc"`) was tried once on the block row. It puts 25 to 320 ohm between the ends of single units and the vtune_int track, unequal from unit to unit although every unit is drawn alike, and a DNL of -0.40 LSB at tt and -0.45 LSB at ff_hot. We could not tie those values to the drawn metal. The longest leg track, leg7's 90 um of met3 at 0.4 um, is under 12 ohm end to end, about 6 ohm in effect for units fed along it, or 0.07% of the leg's 8 kohm.
