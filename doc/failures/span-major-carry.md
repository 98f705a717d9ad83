# Varactor span short of the 127 to 128 step

The span bench at tt steps code 127 to 128 with vtune at its top end and holds each state 150 ns. The frequency fell from 1.5300 to 1.5068 GHz, a step of 23 MHz, where the bank bench's small-signal 127 to 128 step is 1.06 LSB, about 1.5 MHz. The span at code 127 is therefore 0.36 steps against 1.5 (0.36 to 0.47 at the other corners), while codes 0 and 255 pass.

A hold of 80 ns gave nearly the same step (25 MHz), so the error is not a slow tail of an ordinary settling. At the major carry seven bits turn off together and draw about 6 pC through their bias resistors from vsw, which was a 24 kohm divider with 2 pF, so their switch nodes sat below vsw with more junction capacitance than the bank bench sees.

We replaced the divider with a diode-connected PMOS from vdd on a 100 uA sink, which sources that charge. One span run at tt then gave a 127 to 128 step of 13 MHz and a span of 0.72 steps at code 127 (3.36 at code 0), so the rail explains about half of the error. The rest is not explained yet. The next runs will probe the switch nodes through the step in large signal, where the bank bench's small-signal steps (1.06 LSB) do not reach.
