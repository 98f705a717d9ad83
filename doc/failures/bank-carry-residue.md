# Bank: major-carry residue at the 9.6 fF step

The poly of each bit's bias resistor adds capacitance to the switch nodes that does not scale with the bit, and the resistor's conductance against the node reactance lowers the small bits' steps further. At the 27 fF unit, bits 0 to 2 step 2.1%, 0.8% and 0.3% less per unit than the large bits at tt. With resistors of 1.4 by 20 um on bit 6 and 2.8 by 24 um on bit 7 the 63 to 64 and 127 to 128 steps were 1.054 and 1.045 LSB in small signal and 1.068 and 1.061 LSB in large signal at ff_cold, where the LSB is smallest.

We kept the resistance of bits 6 and 7 and made them wider and longer (2.0 by 26 um and 3.9 by 26.5 um), so that their poly area balances the sum of the lower bits' resistors and carries the same residue to the carry. The steps are now:

| Corner | 63 to 64, small | 127 to 128, small | 63 to 64, large | 127 to 128, large |
|---|---|---|---|---|
| tt | 0.998 | 1.001 | 1.006 | 1.008 |
| ss_cold | 0.990 | 0.993 | 0.995 | 0.997 |
| ss_hot | 0.988 | 0.990 | 0.993 | 0.995 |
| ff_cold | 1.020 | 1.023 | 1.033 | 1.037 |
