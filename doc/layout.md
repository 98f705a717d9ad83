# Core layout

The core (qlc_core, both sections with their coupling stages) is drawn by one gdstk script, `layout/core.py`, which `make layout` runs to write `build/gds/qlc_core.gds`. The script reads every device's size from the core's netlist each time it runs and flattens the netlist for its connections, so a re-size of the core needs only a rerun. Nothing in the drawing comes from a generator library or a router. Devices are placed by hand in rows, and each net is a set of straight wires.

![qlc_core with I and Q devices shaded](layout.png)

The plot is made by `make layout-plot` (`layout/plot.py`), with I devices in blue, Q devices in red and dummies in grey.

## Floorplan

The array has seven device rows, each with a routing channel above it. From the bottom up:

| Row | Devices, per section | Pattern |
|---|---|---|
| switches | trim switches xms1 to xms4 | each device in two halves, I Q Q I |
| mirror | tail mirror xmt0 to xmt4, coupling tail xmct | each device in two halves, I Q Q I |
| mims | C_g (xcgp, xcgn) and C_h (xchp, xchn) | I Q on the p side, mirrored Q I on the n side |
| resistors | gate bias xrgp, xrgn (res_high_po), R_b xrbp, xrbn (res_generic_po) | I Q on the p side, mirrored Q I on the n side |
| coupling | coupling pair xmcp, xmcn | I.p Q.p I.n Q.n, then mirrored |
| npair | NMOS pair xmnp, xmnn | I.p Q.p I.n Q.n, then mirrored |
| ppair | PMOS pair xmpp, xmpn, in one n-well | I.p Q.p I.n Q.n, then mirrored |

Every row is centred on the same axis, and its right half mirrors its left half. A transistor is drawn as two halves of its fingers (a one-finger device as two gates of half its width), one in each half of the row, so each section's device has its centroid on the axis. A MIM or a resistor is drawn whole, and the p device of a section faces its n device across the axis. A linear gradient in x or y then moves I and Q alike. Fingers wider than 12 um are split into more fingers of the same total width, so that every diffusion lies within 15 um of a tap. LVS merges parallel fingers and drops the dummies.

The MIM row sits below the rows that use it, so the tank and gate trunks start above it and do not have to clear its 80 um width.

## Wiring

Inside a device, the gates are strapped in poly and the sources and drains run in li1 and met1 to three met1 strips: source below the diffusion, drain and gate above it. Each strip drops a met2 stub straight up to its net's met3 track in the channel above the row. Stubs in a row take distinct 0.6 um slots, and tracks in a channel take distinct 0.8 um rows, so the two layers cross without touching. A net used in more than one channel has a vertical met2 trunk beside the array, placed just outside the widest row that it passes.

A quarter turn of the quadrature (ip to qp, qp to in, in to qn, qn to ip, with the Q section's p and n swapped as it becomes the I section) maps the core onto itself. The nets that it maps onto each other form a group, such as the four NMOS gates or the two tails, and every member of a group is wired alike:

- every track of a group is as long as the longest one in that channel, extended away from its trunk,
- the stubs of a group run on up to the group's top track, so they have one length and cross the same tracks,
- a group's trunks all span the group's full height,
- the tracks of a group are adjacent, with an empty track between groups.

The trunks are mirrored about the axis. The p tanks and gates face their n partners (in, qp and the p gates on the left; ip, qn and the n gates on the right), and the other I section nets face their Q counterparts. vss has a trunk on each side. The tank and gate trunks keep an empty track on each side, and the I and Q tank trunks on one side are kept apart by the gate trunks, each tank next to the gate that it drives through C_g.

The tank tracks take the two ends of each channel, I at one end and Q at the other, with the other nets between them. Successive tank channels swap the ends, and every other pair swaps p and n, so each tank net has as many stubs to a low track as to a high one.

## Dummies and ties

Each transistor row ends in a two-finger dummy on each side, with the width and length of its neighbour. Its gate, drain and source are joined in met1 to the row's tap strip, so it is shorted and LVS drops it. The NMOS rows and the resistor row have a p+ tap strip on vss below the devices. The PMOS row has an n+ tap strip on vdd inside the n-well. vss is the only net that taps the substrate.

## Ports

All ports are labelled on metal in the top cell, on met2 (pin 69/16) where the net has a trunk and on met3 (pin 70/16) otherwise.

| Port | Label on |
|---|---|
| in, qp | met2 trunks, left side |
| ip, qn | met2 trunks, right side |
| vss | met2 trunk, left side (its right trunk is joined through the tracks) |
| trim0 to trim3 | met3 tracks above the switch row |
| nbias | met3 track above the mirror row |
| vbn, vbc | met3 tracks above the resistor row |
| vdd | met3 track above the PMOS row |

## Results

Sign-off is `signoff run signoff/qlc_core.toml`, which passes DRC (the kit's KLayout deck and Magic's full rules), LVS (48 devices and 13 ports) and extraction. Its planted fault drops one via2 on the I section's tail trunk and fails LVS.

| Figure | Value | Command |
|---|---|---|
| area (bounding box, 93.5 by 212.6 um) | 19,878 um2 | `signoff run signoff/qlc_core.toml` (qlc_core.area_um2) |
| wiring capacitance, whole core | 1,157 fF | `signoff run signoff/qlc_core.toml` (qlc_core.wiring_fF) |

The balance of the wiring is printed by `make layout-balance`, which extracts the core and sums the capacitors of each net in `build/extracted/qlc_core.spice`. It is a design aid and no part of sign-off. The limit shown is 1 fF or 2%, whichever is larger.

| Pair | Net | fF | Net | fF | Difference |
|---|---|---|---|---|---|
| I/Q | ip | 102.2 | qp | 103.5 | -1.3 |
| I/Q | in | 102.6 | qn | 102.7 | -0.0 |
| I/Q | xsi_gp | 46.6 | xsq_gp | 45.7 | +0.9 |
| I/Q | xsi_gn | 45.7 | xsq_gn | 46.5 | -0.8 |
| I/Q | xsi_tail | 144.7 | xsq_tail | 146.8 | -2.2 |
| I/Q | xsi_t1 | 39.7 | xsq_t1 | 39.1 | +0.7 |
| I/Q | xsi_t2 | 39.1 | xsq_t2 | 39.0 | +0.1 |
| I/Q | xsi_t3 | 39.2 | xsq_t3 | 38.9 | +0.2 |
| I/Q | xsi_t4 | 39.6 | xsq_t4 | 39.4 | +0.2 |
| I/Q | xsi_xcpl_ctail | 68.9 | xsq_xcpl_ctail | 67.1 | +1.8 (over) |
| I/Q | xsi_xcpl_gcp | 35.3 | xsq_xcpl_gcp | 34.3 | +1.0 (over by 0.01) |
| I/Q | xsi_xcpl_gcn | 34.5 | xsq_xcpl_gcn | 34.8 | -0.3 |
| p/n | ip | 102.2 | in | 102.6 | -0.5 |
| p/n | qp | 103.5 | qn | 102.7 | +0.9 |
| p/n | xsi_gp | 46.6 | xsi_gn | 45.7 | +1.0 |
| p/n | xsi_xcpl_gcp | 35.3 | xsi_xcpl_gcn | 34.5 | +0.8 |
| p/n | xsq_gp | 45.7 | xsq_gn | 46.5 | -0.7 |
| p/n | xsq_xcpl_gcp | 34.3 | xsq_xcpl_gcn | 34.8 | -0.6 |

The four I to Q tank couplings are 1.76 (ip-qp), 1.57 (ip-qn), 1.77 (in-qp) and 2.06 fF (in-qn). The residue on ctail and the tails comes from the neighbouring group across the empty track, which is the other section's net for one member and a shared net for the other. The NMOS gates carry 46 fF of wiring and the coupling gates 34 to 35 fF, against 47 to 59 fF and 39 to 44 fF before the groups were matched, because each gate's trunk now runs on the side of its own MIM and resistor, so no gate track crosses the MIM row.

The core's own row, core_gneg, measures the differential negative conductance of the I section at 1.65 GHz with trim code 8 and the Q tank held at AC ground (`signoff sim signoff/qlc_core.toml core_gm --corner NAME`, with `--schematic` for the schematic). The row's limit is 4.5 mS.

| Corner | gneg, extracted | gneg, schematic | C_diff, extracted | C_diff, schematic |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6.48 mS | 6.78 mS | 232 fF | 178 fF |
| ss_cold, 1.62 V, -40 C | 7.70 mS | 8.03 mS | 243 fF | 191 fF |
| ff_hot, 1.98 V, 105 C | 5.17 mS | 5.44 mS | 221 fF | 167 fF |

The extracted core adds about 53 fF of differential capacitance to each tank and loses 4 to 5% of its negative conductance. Most of the loss is the wiring on the NMOS and coupling gates, which divides down the swing that C_g and C_h bring to them.
