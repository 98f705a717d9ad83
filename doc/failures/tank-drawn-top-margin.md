# Top of the band with the tank drawn

With the bank, varactor and DAC extracted beside the core, the freq bench read 1.934 GHz at code 0 at ss_hot, against 2.003 GHz with only the core extracted. That still meets 1.90 GHz, but with 1.8% of margin against the 2% that the coverage budget asks at each end. The bank added 113 fF to C(0) at tt (1.067 pF against 0.954 pF on the schematic) and the varactor about 10 fF (see the notes on the bank's code 0 capacitance and on the varactor's stretch row). The bottom of the band had room to spare, 1.296 GHz at code 255 at ff_cold against at most 1.40 GHz.

The unit MIM of the bank is now 3.4 um square instead of 3.5 um. Its off-state share of C(0) falls with it, to 1.050 pF at tt, and C(255) to 3.372 pF. The freq bench then gives 1.945 GHz at code 0 at ss_hot (2.4% margin) and 1.328 GHz at code 255 at ff_cold (5.1%), and the amplitude bench 1.072 V at code 192 at ff_cold, the highest swing, against 1.1 V. The steps from 63 to 64 and from 127 to 128 read 0.998 and 0.996 LSB at tt with the balance plates as they were drawn for the 3.5 um unit. All of these are single runs of signoff sim at the corner named on the commit that made the change.
