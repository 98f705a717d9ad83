# Bank testbench: code sources read as zero in AC

The first bank testbench drove the code bits from PWL sources that rose from 0 V to their level in 100 ps. The AC runs then gave the same capacitance at every code, because the operating point of an AC analysis takes a PWL source at its value at time zero, which was 0 V.

The code bits are now static levels (vdd or 0 V) behind 1 kohm, which is what a settled CMOS driver presents to the bank. The capacitances then differ by code as expected.
