# Bank: settling slowed by the vsw rail

The first run of the new off-state bias settled to 0.51 LSB at ss_cold and 0.50 LSB at ss_hot, 60 ns after the code went from 128 back to 127, against 0.5 LSB. The follower then ran at 100 uA with 80 um, bit 7 had 2.9 kohm a side and an 8 um pass device.

A probe of the switch nodes showed vsw falling by 60 to 75 mV when the bits turned off and recovering with the nodes, because the follower's 1/gm (about 450 ohm at ss_hot) and the pass device's channel sat in series with the bit's bias resistors. The off capacitance of bit 7 moves by about 0.1 fF per mV, so 50 mV short of the rail is about 0.5 LSB.

We doubled the follower's current to 200 uA (160 um, replica unchanged), widened the pass and pull-down devices of bits 4 to 7 to 2, 6, 12 and 24 um, and lowered the resistors of bits 5 to 7 to 8.7, 4.4 and 2.3 kohm. The settling figure is now 0.30 LSB at ss_hot and 0.18 LSB at ss_cold. The lower resistors cost bank Q at code 0, which is 27 to 35 across corners at 1.9 GHz.
