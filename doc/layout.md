# Core layout

The core (qlc_core, both sections with their coupling stages) is drawn by one gdstk script, `layout/core.py`, which `make layout` runs to write `build/gds/qlc_core.gds`. The script reads every device's size from the core's netlist each time it runs and flattens the netlist for its connections, so a re-size of the core needs only a rerun. Nothing in the drawing comes from a generator library or a router. Devices are placed by hand in rows, and each net is a set of straight wires.

![qlc_core with I and Q devices shaded](layout.png)

The plot is made by `make layout-plot` (`layout/plot.py`), with I devices in blue, Q devices in red and dummies in grey.

## Floorplan

The array has ten device rows, each with a routing channel above it. From the bottom up:

| Row | Devices, per section | Pattern |
|---|---|---|
| switches | trim switches xms1 to xms4, code switches xms6 and xms7, coupling-tail switches xsc6 and xsc7 | each device in two halves, I Q Q I |
| legs | coupling-tail leg xmc6, tail legs xmt4, xmt3, xmt2 in halves, xmt1 whole | halves I Q Q I, xmt1 of I left of the axis and of Q right of it |
| coupling tail | coupling tail xmct and its leg xmc7 | each device in two halves, I Q Q I |
| large legs | tail legs xmt7 and xmt6 | each device in two halves, I Q Q I |
| mirror | fixed tail xmt0 | two halves, I Q Q I |
| mims | C_g (xcgp, xcgn) and C_h (xchp, xchn) | I Q on the p side, mirrored Q I on the n side |
| resistors | gate bias xrgp, xrgn (res_high_po), R_b xrbp, xrbn (res_generic_po) | I Q on the p side, mirrored Q I on the n side |
| coupling | coupling pair xmcp, xmcn | I.p Q.p I.n Q.n, then mirrored |
| npair | NMOS pair xmnp, xmnn | I.p Q.p I.n Q.n, then mirrored |
| ppair | PMOS pair xmpp, xmpn, in one n-well | I.p Q.p I.n Q.n, then mirrored |

Every row is centred on the same axis, and its right half mirrors its left half. A transistor is drawn as two halves of its fingers (a one-finger device as two gates of half its width), one in each half of the row, so each section's device has its centroid on the axis. xmt1 is the exception: its single 0.57 um finger can't be halved (difftap.2 asks for 0.42 um), so the I and Q copies sit side by side on the axis. A MIM or a resistor is drawn whole, and the p device of a section faces its n device across the axis. A linear gradient in x or y then moves I and Q alike. Fingers wider than 12 um are split into more fingers of the same total width, so that every diffusion lies within 15 um of a tap. LVS merges parallel fingers and drops the dummies.

The tail is built of 0.57 um fingers at l = 0.5 um, 151 of them a section, and fills four rows 70 to 100 um wide, grouped so that none is much wider than the MIM row. The MIM row sits above the tail rows and below the rows that use it, so the tank and gate trunks start above it and do not have to clear its 96 um width.

## Wiring

Inside a device, the gates are strapped in poly and the sources and drains run in li1 and met1 to three met1 strips: source below the diffusion, drain and gate above it. Each strip drops a met2 stub straight up to its net's met3 track in the channel above the row. Stubs in a row take distinct 0.6 um slots, and tracks in a channel take distinct 0.8 um rows, so the two layers cross without touching. A net used in more than one channel has a vertical met2 trunk beside the array, placed just outside the widest row that it passes.

A quarter turn of the quadrature (ip to qp, qp to in, in to qn, qn to ip, with the Q section's p and n swapped as it becomes the I section) maps the core onto itself. The nets that it maps onto each other form a group, such as the four NMOS gates or the two tails, and every member of a group is wired alike:

- every track of a group is as long as the longest one in that channel, extended away from its trunk (tank and gate tracks first outward past it, see below),
- the stubs of a group run on up to the group's top track, so they have one length and cross the same tracks,
- a group's trunks all span the group's full height,
- the tracks of a group are adjacent, with an empty track between groups, except that the I and Q members of the tank and gate groups take opposite ends of the channel (see below).

The trunks are mirrored about the axis. The p tanks and gates face their n partners (in, qp and the p gates on the left; ip, qn and the n gates on the right), and the other I section nets face their Q counterparts. vss and nbias have a trunk on each side. The tank and gate trunks go outward in a fixed order (in, xsi gp, xsq xcpl.gcp, xsq gp, xsi xcpl.gcp, qp on the left) at a 3.2 um pitch, with a vss shield trunk between each two and one on either side of the set. Without the shields the trunks of in and qp (and of ip and qn) ran side by side for 118 um. Tank and gate tracks that are shorter than the longest of their group are lengthened outward past their own trunk first, so that an inner trunk's track covers the same x as an outer one's.

The tank tracks take the two ends of each channel, I at one end and Q at the other, with the other nets between them. Each gate track goes to the end of the tank whose phase it carries: the I gates and the Q section's coupling gates (driven by ip and in through C_h) beside the I tanks, the Q gates and the I section's coupling gates beside the Q tanks. The Q end is the quarter turn of the I end. Successive tank channels swap the ends, and every other pair swaps p and n, so each tank net has as many stubs to a low track as to a high one.

## Dummies and ties

Each transistor row ends in a two-finger dummy on each side, with the width and length of its neighbour. Its gate, drain and source are joined in met1 to the row's tap strip, so it is shorted and LVS drops it. The NMOS rows and the resistor row have a p+ tap strip on vss below the devices. The PMOS row has an n+ tap strip on vdd inside the n-well. vss is the only net that taps the substrate.

## Ports

All ports are labelled on metal in the top cell, on met2 (pin 69/16) where the net has a trunk and on met3 (pin 70/16) otherwise.

| Port | Label on |
|---|---|
| in, qp | met2 trunks, left side |
| ip, qn | met2 trunks, right side |
| vss | met2 trunk, left side (its right trunk is joined through the tracks) |
| trim0 to trim3, code6, code7 | met3 tracks above the switch row |
| nbias | met2 trunk, left side (its right trunk is joined through the tracks) |
| vbn, vbc | met3 tracks above the resistor row |
| vdd | met3 track above the PMOS row |

## Results

Sign-off is `signoff run signoff/qlc_core.toml`, which passes DRC (the kit's KLayout deck and Magic's full rules), LVS (64 devices and 15 ports) and extraction. Its planted fault drops one via2 on the I section's tail trunk and fails LVS.

| Figure | Value | Command |
|---|---|---|
| area (bounding box, 111.7 by 240.4 um) | 26,849 um2 | `signoff run signoff/qlc_core.toml` (qlc_core.area_um2) |
| wiring capacitance, whole core | 1,835 fF | `signoff run signoff/qlc_core.toml` (qlc_core.wiring_fF) |
| I lead on Q, whole macro at tt, extracted core | 90.86 deg | `make layout`, then `signoff sim signoff/pufquadlc.toml top --corner tt` (i_lead_deg) |
| I lead on Q, whole macro at tt, schematic | 89.97 deg | the same with `--schematic` |

The balance of the wiring is printed by `make layout-balance`, which extracts the core and sums the capacitors of each net in `build/extracted/qlc_core.spice`. It is a design aid and no part of sign-off. The limit shown is 1 fF or 2%, whichever is larger. `--couplings N` also lists the N net-to-net couplings that differ most from their quarter-turn images.

| Pair | Net | fF | Net | fF | Difference |
|---|---|---|---|---|---|
| I/Q | ip | 132.0 | qp | 132.4 | -0.4 |
| I/Q | in | 132.8 | qn | 131.5 | +1.3 |
| I/Q | xsi_gp | 64.3 | xsq_gp | 64.2 | +0.1 |
| I/Q | xsi_gn | 64.4 | xsq_gn | 64.7 | -0.3 |
| I/Q | xsi_tail | 184.0 | xsq_tail | 184.8 | -0.8 |
| I/Q | xsi_t1 | 36.1 | xsq_t1 | 35.8 | +0.3 |
| I/Q | xsi_t2 | 39.2 | xsq_t2 | 39.2 | -0.0 |
| I/Q | xsi_t3 | 40.6 | xsq_t3 | 40.8 | -0.2 |
| I/Q | xsi_t4 | 44.5 | xsq_t4 | 44.7 | -0.2 |
| I/Q | xsi_t6 | 48.6 | xsq_t6 | 48.2 | +0.4 |
| I/Q | xsi_t7 | 59.3 | xsq_t7 | 59.0 | +0.3 |
| I/Q | xsi_xcpl_ctail | 107.7 | xsq_xcpl_ctail | 105.5 | +2.1 |
| I/Q | xsi_xcpl_c6 | 40.5 | xsq_xcpl_c6 | 39.9 | +0.7 |
| I/Q | xsi_xcpl_c7 | 37.6 | xsq_xcpl_c7 | 36.8 | +0.8 |
| I/Q | xsi_xcpl_gcp | 39.1 | xsq_xcpl_gcp | 38.6 | +0.5 |
| I/Q | xsi_xcpl_gcn | 39.8 | xsq_xcpl_gcn | 39.4 | +0.5 |
| p/n | ip | 132.0 | in | 132.8 | -0.8 |
| p/n | qp | 132.4 | qn | 131.5 | +0.9 |
| p/n | xsi_gp | 64.3 | xsi_gn | 64.4 | -0.1 |
| p/n | xsi_xcpl_gcp | 39.1 | xsi_xcpl_gcn | 39.8 | -0.7 |
| p/n | xsq_gp | 64.2 | xsq_gn | 64.7 | -0.5 |
| p/n | xsq_xcpl_gcp | 38.6 | xsq_xcpl_gcn | 39.4 | -0.7 |

Every pair is within its limit. The four I to Q tank couplings are 1.57 (ip-qp), 1.96 (ip-qn), 2.21 (in-qp) and 1.99 fF (in-qn), and the p-to-n tank capacitances are 12.8 fF (in-ip) and 12.1 fF (qn-qp). The largest couplings left that differ from their quarter-turn images are between quiet nets (a tail leg of one section and the other section's next leg, up to 5.7 fF) and between each coupling gate and the other section's NMOS gate on its own side of the array (up to 2.8 fF against 0.0 fF for the image), and between the coupling gates of the two sections (3.4 fF against 0.4 fF). The NMOS gates carry 64 to 65 fF of wiring and the coupling gates 39 to 40 fF, of which about 7 fF is the shield trunks beside them.

The core's own row, core_gneg, measures the differential negative conductance of the I section at 1.65 GHz with trim code 8, the code6 and code7 legs on (the tail of bank code 255) and the Q tank held at AC ground (`signoff sim signoff/qlc_core.toml core_gm --corner NAME`, with `--schematic` for the schematic). The row's limit is 4.9 mS. That is the 2 x 2.45 mS that a loop gain of 2 needs against the loaded tank at code 255 at ff_hot, where gneg is lowest; 12% below the worst extracted value (4.64 mS) would sit under it.

| Corner | gneg, extracted | gneg, schematic | C_diff, extracted | C_diff, schematic | 2 x tank G at code 255 |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6.02 mS | 6.22 mS | 286 fF | 209 fF | 5.40 mS |
| ss_cold, 1.62 V, -40 C | 6.63 mS | 7.14 mS | 297 fF | 221 fF | 5.99 mS |
| ff_hot, 1.98 V, 105 C | 5.27 mS | 5.30 mS | 274 fF | 198 fF | 4.89 mS |

The tank conductance comes from the core bench (`signoff sim signoff/pufquadlc.toml core --corner NAME`, gtank1, with `--corner ff_cold --at temp=105` for ff_hot). The extracted core adds about 77 fF of differential capacitance to each tank and loses 1 to 7% of its negative conductance, most of it at ss_cold. Most of the loss is the wiring on the NMOS and coupling gates, which divides down the swing that C_g and C_h bring to them.
