# Bank testbench: one-sided admittance at ss_hot

With the re-sized bank the testbench gave a small-signal 127 to 128 step of 0.79 LSB at ss_hot, while the large-signal step was 0.996 LSB and the other corners read 0.99 to 1.02 LSB. The same deck read 1.08 LSB when ngspice ran without the HSPICE compatibility mode.

The testbench took the capacitance from the current of the p-side source alone. At 105 C the off switches load their drain and source unequally at Vds = 0 (the AC voltages on swp7 and swn7 were 0.3664 and -0.3672 V), so the p side alone misreads the differential capacitance by a few fF, and the error moved with small changes of the solution.

The testbench now takes half the difference of the two source currents, and each bit's capacitance from both of its nodes. The steps at ss_hot are 0.988 and 0.990 LSB. The bank Q at code 255 from the differential admittance is 77.5 at ss_hot, lower than the 85 that the p side gave.
