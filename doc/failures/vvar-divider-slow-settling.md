# Span bench stopped by a creeping frequency after the varactor split

The clean-clone run of .ci/run on 1bfaed2 failed its sign-off on the span bench at tt and ff_cold. The bench's settling check stopped the run at the end of its sixth state (code 127, vtune stepped from vdd - 0.1 V down to 0.1 V, 850 ns): the frequency read 1.50283 and then 1.50324 GHz over the last two windows at tt, 1.61792 and 1.61832 GHz at ff_cold, a drift of 0.4 MHz against a fifth of the 127 to 128 step. The bench met its row at every corner before the varactor was split into two sections, and ss_cold and ss_hot still met it in the same run (2.11 and 2.67 steps at worst). The same run took 68 minutes against 60.

## First attempt

The first suspect was the new vdd/3 divider for vvar, a 533 kohm source into 14 pF (7.5 us), which the varactor channels' rectified current could move after each code change. A 6 kohm divider into 3.6 pF (22 ns) was tried, and the span bench at tt (signoff sim on 7f86d43 with that divider) stopped at the same state with the same drift, 1.50286 then 1.50326 GHz. The divider is not the cause, and the change was not kept.

## Cause

A rerun of the same deck at tt saved the varactor channels, vvar, vtune_int and nbias. The channels had settled to within 20 mV of their rails and vvar moved by 7 mV over the whole state, but vtune_int was still 66 mV above 0.1 V at 850 ns. It fell with a single time constant of 36 ns, which is the harness's 10 kohm user source working into the pin's 2 pF bypass and about 1.5 pF on the macro's side of the pin (the varactor gates, the DAC's ladder and the mode switch). A 120 ns hold is 3.3 time constants, so a 1.6 V step leaves about 60 mV. The single varactor of the earlier design was flat at 0.1 V and hid this, while the lower section's channel now sits at vss and its C-V step starts near 0.2 V, where the slope is 9.5 MHz/V.

## Fix

The span bench now steps vtune once, from 0.1 V to vdd - 0.1 V at code 255, where both sections sit on their flat top, and holds that state 200 ns (5.5 time constants). The other eight states change only the code and keep their 120 ns holds. The order is codes 0, 127 and 255 at vtune 0.1 V, then 255, 254, 127, 128, 0 and 1 at vdd - 0.1 V. At tt (signoff sim of the span bench on e49527f) the bench passed its settling checks with 3.89, 6.28 and 3.71 steps at codes 0, 127 and 255. The datasheet gives the vtune pin's input capacitance so that a user can size the source.
