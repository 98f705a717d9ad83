# Core layout: I and Q wired differently

With the extracted core at tt, the whole macro gave I leading Q by 96.8 deg, where the schematic gives about 90 deg. The devices were placed common-centroid, but the wiring was not. The extracted capacitance per net showed it (fF):

| Net | I section | Q section |
|---|---|---|
| gn | 51.1 | 58.5 |
| gp | 46.7 | 54.1 |
| tail | 131.0 | 135.5 |
| xcpl_ctail | 73.8 | 68.8 |
| xcpl_gcn | 39.1 | 43.6 |
| xcpl_gcp | 40.5 | 38.9 |
| t1 to t4 | 42.4 to 42.9 | 45.5 to 46.2 |
| tank, p and n | 99.5 and 91.4 | 98.3 and 99.5 |

Every trunk but the Q tanks' ran on the left, the I section's tracks came first in each channel, and a track ran only as far as its own stubs. So a Q net's track ran from further out to a device placed further in, and each n gate crossed the whole 80 um MIM row to reach a trunk on the p side.

We now treat the nets that a quarter turn of the quadrature maps onto each other as one group. Each track of a group is extended to the length of the longest, the stubs of a group all run to its top track, and its trunks span its full height. The trunks are mirrored about the axis, with the p tanks and gates on the left and the n ones on the right. The tank tracks swap ends from one channel to the next. Every tank and gate pair is now within 1 fF or 2% (`make layout-balance`), the gates carry up to 12 fF less (46 fF on the NMOS gates, 34 to 35 fF on the coupling gates), and the I to Q tank couplings are 1.6 to 2.1 fF. xcpl_ctail still differs by 1.8 fF between the sections, and xcpl_gcp by 1.0 fF.

## Re-sized core

The re-sized core (tail in 0.57 um fingers, legs on code6 and code7) gives 89.97 deg on the schematic at tt (`signoff sim signoff/pufquadlc.toml top --corner tt --schematic`). Its first drawing gave 90.18 deg with the extracted core, although its wiring was less balanced than it looked. The tank trunks start above the MIM row, where no row is wider than 50 um, and `place_trunks` set qp one track outside in (and qn outside ip) for 118 um, with the gate trunks further in. That gave 5.60 fF from ip to qn and 5.72 fF from in to qp, against 1.58 and 2.09 fF for ip-qp and in-qn. The NMOS gate trunks of the two sections also ran side by side (xsi_gp to xsq_gp 5.76 fF, xsi_gp to xsq_gn 2.17 fF). The near 90 deg came from errors that cancelled, and it would not have held through the next re-size.

We made three changes and measured the lead at tt after each (`make layout`, then `signoff sim signoff/pufquadlc.toml top --corner tt`):

| Change | i_lead_deg |
|---|---|
| first drawing of the re-sized core | 90.18 |
| tank and gate trunks in a fixed order between vss shield trunks, tracks lengthened outward past their trunk | 88.27 |
| each gate track at the end of the channel of the tank whose phase it carries | 90.86 |
| three empty tracks where an I gate track meets a Q one (not kept) | 91.16 |

The shields brought the four I to Q tank couplings to within 0.65 fF of each other. Lengthening the tracks toward the array instead, as before, would have made in and ip overlap over 56 um in each channel (16.9 fF from in to ip against 12.1 fF from qn to qp). The shields took the lead to 88.27 deg. The gate tracks of the two sections still lay side by side in each channel, and their couplings were no longer offset by those of the trunks. Putting the I gates and the Q section's coupling gates beside the I tanks, and the quarter turn of that order beside the Q tanks, cut the NMOS gate couplings between the sections from 4.9 to 2.1 fF, and the coupling-gate couplings from 6.4 fF to 3.4 fF.

Two asymmetries can't be removed with trunks on two sides of the array. The quarter turn keeps an NMOS gate's trunk on its side but moves a coupling gate's trunk to the other side, so a coupling gate and the other section's NMOS gate share a side in one section (2.8 fF) and not in the other (0.0 fF). The coupling gates of the two sections also still meet in the coupling row, where their gate stubs run 12 um side by side.

The last step cut the coupling-gate couplings between the sections to 2.7 fF but moved the lead away from 90 deg, so we kept the layout before it, at 90.86 deg. What is left of the offset matches the tanks' effective capacitance. Weighting each extracted coupling by the voltage across it, the Q tank carries about 0.6 fF more than the I tank. The largest term is in the NMOS pair row, where the drain and gate stubs of a pair device run side by side to the far end of the channel in the section whose tracks are at the top (qn to xsq_gn 3.1 fF against in to xsi_gn 1.7 fF). The devices are too narrow to move the two stubs further apart.
