# Span bench stopped by a slow varactor rail

The clean-clone run of .ci/run on 1bfaed2 failed its sign-off on the span bench at tt and ff_cold. The bench's settling check stopped the run at the fifth state (code 127, vtune at vdd - 0.1 V, 850 ns): the frequency read 1.50283 and then 1.50324 GHz over the last two windows at tt, 1.61792 and 1.61832 GHz at ff_cold, a drift of 0.4 MHz against a fifth of the 127 to 128 step. The bench had met its row at every corner before the varactor was split into two sections, and ss_cold and ss_hot still met it in the same run (2.11 and 2.67 steps at worst). The same run took 68 minutes against 60, 3,756 s of it in the sign-off of the whole macro.

## Cause

The two-section varactor takes vvar (vdd/3) for its upper sections' channels from a divider of 400 kohm segments into 14 pF, a 533 kohm source with a time constant of about 7.5 us. The channels' rectified current changes with the swing after every code change, and vvar follows it over microseconds, so f still creeps when the bench measures. The single varactor's rail before it was 6 kohm into 1 pF. The DAC-step bench's creep (dac-step-common-mode-creep.md) is likely the same effect.

## Fix

vvar now comes from matched 9 kohm segments, a 6 kohm source into 3.6 pF (22 ns), switched off with en so that a disabled macro draws nothing from it. Its 10 nV/rtHz at 1 MHz reaches f like the DAC's own noise. The span bench at tt was run once on the change (result in the closing note of this work); the full run of .ci/run on it is still to be made.
