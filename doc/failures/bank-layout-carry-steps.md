# Bank layout: small bits' wiring doubled the carry steps

The first extraction of the drawn bank gave 2.39 LSB for the 63 to 64 step and 2.07 LSB for the 127 to 128 step at tt, against 0.998 and 1.001 on the schematic. Each switch node carries the wiring from its units to the switch column: the tracks in its channels, its trunk, the met1 strips across the column to its switch and the link to its bias resistor. For bit 7 that is about 3 fF a unit, but bit 0's single unit sits in the middle of the array and still needs a track to the column and a strip across it, about 17 fF in all. The excess capacitance on the small bits lowers their steps by 1.7 to 2.5 fF each, and a carry step then counts the sum of them.

We kept bit 0 in the middle and balanced the carries instead, as the bias resistors of bits 6 and 7 already do for their poly. A poly plate on each switch node of bit 6 carries the excess of bits 0 to 5, and one on bit 7 that of bits 0 to 6. The plate sides were set from the measured steps, about 0.1 LSB for each fF of off capacitance.

With both plates at the top of the array, bit 7's trunk ran the whole height to reach its plate. With that floorplan and the netlist whose switch fingers were merged into one device a bit, the 127 to 128 step was 1.03 at tt but 1.15 at ss_cold and 0.90 at ff_hot. The present floorplan puts each plate beyond the array on the side of its bit's rows, folds the narrow bias resistors into three segments and places the wide ones of bits 6 and 7 beyond the array, so the switch column is 43 um wide instead of 77 um and the strips of the small bits are shorter. On the finger-by-finger extraction the steps are now:

| Corner | 63 to 64 | 127 to 128 |
|---|---|---|
| tt | 1.006 | 0.997 |
| ss_cold | 1.011 | 1.005 |
| ff_hot | 1.000 | 0.987 |

These come from `signoff sim signoff/qlc_bank.toml bank --corner tt,ss_cold,ff_hot`. The plates add about 28 fF to the differential C(0).
