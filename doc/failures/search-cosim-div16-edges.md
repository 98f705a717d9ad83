# Band search timed out on the macro's div16

The first whole-macro search run raised error at the first collection, 45 reference cycles after start, although div16 toggled at 96 MHz through the whole run (checked on a saved waveform). The same deck with a pulse source in place of div16 decided on time, and so did the same RTL and bridges in a small deck with an analog 100 MHz pulse. Only edges taken straight from the macro's analog crossing were lost to d_cosim, whose Icarus process cannot go back when ngspice rejects a time step; we did not prove that this is the mechanism.

The bench now brings div16 into the RTL through a d_dff of XSPICE's own, clocked at 2 GHz from a pulse source, so that d_cosim's inputs change only on that clock's breakpoints. The sampling adds at most 0.5 ns of delay to each edge, which a count of edges over 320 ns does not see. The next tt run made both decisions correctly (1.5353 GHz against a target of 66 counts, bit 7 cleared; 1.7269 GHz, bit 6 kept).

A later run on the revised macro timed out in the same way with the sampler in place. Its cause was the reset held low from time 0, which leaves the falling-edge counter unknown whenever div16 has no falling edge during reset (doc/failures/search-cosim-timeout.md). The sampler only moved the first edges, so it was removed once the reset was mended.
