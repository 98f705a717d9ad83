# Bank: off-state pull-up that could not turn on at ss_cold

In the first bank an off bit's nodes were pulled to vsw through a PMOS whose source was vsw, and vsw was vdd less one Vsg of a diode-connected PMOS. At ss_cold (1.62 V, -40 C) vsw was 0.593 V, so the pull-up had a gate drive of 0.593 V against a threshold near 0.83 V and stayed off. After a code change the off nodes of bits 0 to 6 sat at -0.18 V for over 1 us and the bank read about 7 LSB high. At tt it settled in about 500 ns.

We now pull each bit's bias line to vsw through an nfet whose gate is driven to vdd by the bit's input inverter, and to vss through an nfet driven by the switch gate. vsw is 50 uA into 9 kohm of res_high_po, buffered by an nfet follower at 200 uA that has four times the current and the width of its diode-connected replica. The 2 pF MIM stays on the rail. vsw is 0.415 V at tt and 0.375 to 0.444 V at the other corners, so the pass device has vdd - vsw - Vtn of overdrive, about 0.2 V at ss_cold.

With a 1.1 V differential peak at 1.45 GHz the off nodes swing between about -0.03 V and 0.86 V across the corners, and the bank bench's settling figure (127 to 128 and back, 60 ns after the pins change) is 0.10 LSB at tt, 0.18 at ss_cold, 0.30 at ss_hot and 0.02 at ff_cold.
