# DAC layout: trunks under the drivers' stubs

The nets that reach both channels (the supplies, fll, fllb, db0 to db7, lad1, lad2 and vtune_int) get vertical met2 trunks left of the array. The first placement started 1 um left of the array, which put the trunks under the left end of the driver row, 9 um wider than the array. There the drivers' stubs come down into channel 1 on met2 and ran into the trunks' upper ends. KLayout reported m2.2 and via2 errors, Magic 64 met2.2 spacings, and LVS merged db0 to db7, fll and legt into unmatched nets.

A trunk now takes an x at least one slot away from every stub of the switch and driver rows, stepping outward until it finds one. DRC and LVS are clean, and the trunks end up left of the driver row.
