# Span bench stopped by a creeping frequency after the varactor split

The clean-clone run of .ci/run on 1bfaed2 failed its sign-off on the span bench at tt and ff_cold. The bench's settling check stopped the run at the fifth state (code 127, vtune at vdd - 0.1 V, 850 ns): the frequency read 1.50283 and then 1.50324 GHz over the last two windows at tt, 1.61792 and 1.61832 GHz at ff_cold, a drift of 0.4 MHz against a fifth of the 127 to 128 step. The bench met its row at every corner before the varactor was split into two sections, and ss_cold and ss_hot still met it in the same run (2.11 and 2.67 steps at worst). The same run took 68 minutes against 60.

## First attempt

The first suspect was the new vdd/3 divider for vvar, a 533 kohm source into 14 pF (7.5 us), which the varactor channels' rectified current could move after each code change. A 6 kohm divider into 3.6 pF (22 ns) was tried, and the span bench at tt (signoff sim on 7f86d43 with that divider) stopped at the same state with the same drift, 1.50286 then 1.50326 GHz. The divider is not the cause, and the change was not kept.

## Open

The cause is not found yet. The lower sections' channels sit at vss and swing below it, so their junctions rectify and the channel's DC level may settle through 100 kohm over many cycles; the DAC-step bench's creep (dac-step-common-mode-creep.md) may be the same effect. The next attempts are to read the channel nodes in the span run, and to lift the lower sections' channels above vss.
