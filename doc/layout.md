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

Inside a device, the gates are strapped in poly and the sources and drains run in li1 and met1 to three met1 strips: source below the diffusion, drain and gate above it. Each strip drops a met2 stub straight up to its net's met3 track in the channel above the row. Stubs in a row take distinct 0.6 um slots, and tracks in a channel take distinct 0.8 um rows, so the two layers cross without touching. A net used in more than one channel has one vertical met2 trunk beside the array, placed just outside the widest row that it passes.

The tank nets get extra spacing:

- every tank track and trunk keeps an empty track on each side,
- the trunks of ip and in run on the left and those of qp and qn on the right, mirrored,
- in each channel the I tank tracks come first and the Q tank tracks last.

With this, each of the four I to Q couplings is 1.2 to 1.9 fF.

## Dummies and ties

Each transistor row ends in a two-finger dummy on each side, with the width and length of its neighbour. Its gate, drain and source are joined in met1 to the row's tap strip, so it is shorted and LVS drops it. The NMOS rows and the resistor row have a p+ tap strip on vss below the devices. The PMOS row has an n+ tap strip on vdd inside the n-well. vss is the only net that taps the substrate.

## Ports

All ports are labelled on metal in the top cell, on met2 (pin 69/16) where the net has a trunk and on met3 (pin 70/16) otherwise.

| Port | Label on |
|---|---|
| ip, in | met2 trunks, left side |
| qp, qn | met2 trunks, right side |
| vss | met2 trunk, left side |
| trim0 to trim3 | met3 tracks above the switch row |
| nbias | met3 track above the mirror row |
| vbn, vbc | met3 tracks above the resistor row |
| vdd | met3 track above the PMOS row |

## Results

Sign-off is `signoff run signoff/qlc_core.toml`, which passes DRC (the kit's KLayout deck and Magic's full rules), LVS (48 devices and 13 ports) and extraction. Its planted fault drops one via2 on the I section's tail and fails LVS.

| Figure | Value | Command |
|---|---|---|
| area (bounding box, 91.7 by 192.6 um) | 17,661 um2 | `signoff run signoff/qlc_core.toml` (qlc_core.area_um2) |
| wiring capacitance, whole core | 1,159 fF | `signoff run signoff/qlc_core.toml` (qlc_core.wiring_fF) |
| wiring on ip, in, qp, qn | 99.5, 91.4, 98.3, 99.5 fF | `signoff extract signoff/qlc_core.toml`, capacitors summed per net |
| wiring on gp, gn of the NMOS pairs | 47 to 59 fF | same |
| wiring on gcp, gcn of the coupling pairs | 39 to 44 fF | same |

The tank wiring is mostly inside the devices (source and drain columns beside the gates and beside each other), which is why moving the MIM row and spacing the trunks took it only from 110 to 129 fF in the first routing to the figures above. The ip node carries about 8 fF more than in because of its place in the rows.

The core's own row, core_gneg, measures the differential negative conductance of the I section at 1.65 GHz with trim code 8 and the Q tank held at AC ground (`signoff sim signoff/qlc_core.toml core_gm --corner NAME`, with `--schematic` for the schematic). The row's limit is 4.5 mS.

| Corner | gneg, extracted | gneg, schematic | C_diff, extracted | C_diff, schematic |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6.41 mS | 6.78 mS | 230 fF | 178 fF |
| ss_cold, 1.62 V, -40 C | 7.63 mS | 8.03 mS | 241 fF | 191 fF |
| ff_hot, 1.98 V, 105 C | 5.10 mS | 5.44 mS | 219 fF | 167 fF |

The extracted core adds about 51 fF of differential capacitance to each tank and loses 5 to 6% of its negative conductance. The likely cause of the loss is the wiring on the NMOS and coupling gates, which divides down the swing that C_g and C_h bring to them.
