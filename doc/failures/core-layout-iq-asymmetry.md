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
