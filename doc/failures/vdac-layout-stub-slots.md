# DAC layout: no free stub slot

The first cut of `layout/vdac.py` gave every pin its own 0.6 um slot in the channel that it drops into, one set of slots for the whole channel. The array's ends and the switch row share channel 0, and the array's ends and the leg drivers share channel 1. A transistor of 2.2 um has three or four slots for its source, drain and gate, and a transistor alone in its tap strip needs one more for the strip. The script stopped with "no free stub slot for vdd near x = -2.17", and once transistors went first, with "no free stub slot for vtune_int near x = -6.00" for a resistor end above the mode switch.

Each channel now stacks its tracks in three bands: nets of the row below, nets of both rows, nets of the row above. A stub from below never rises past the middle band and one from above never falls below it, so the two rows share an x unless both stubs go to the middle band. Transistor pins take their slots first, then the tap strips, then the resistor ends. A transistor with a tap strip of its own is drawn 2.8 um wide.
