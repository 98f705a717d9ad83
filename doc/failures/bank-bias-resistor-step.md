# Bank: step error from the bias resistors

With 16 kohm bias resistors on bits 0 to 5 and 8 and 4 kohm on bits 6 and 7, the 127 to 128 step was 1.07 LSB at tt and 1.09 LSB at ff_cold, close to the 1.1 LSB limit.

Each bit's resistor adds a capacitance that does not scale with the bit. Part of it is the poly capacitance at the switch-node end (about 17.6 aF per kohm), and part comes from the resistor's conductance against the node reactance, which grows as the square of that ratio and so matters most in the small bits. The sum over bits 0 to 6 lands on the major carries.

We now size each resistor near the least of those two terms for its own node: 28, 22, 18, 14, 11, 9, 7 and 5.5 kohm from bit 0 to bit 7. The steps are 1.05 to 1.07 LSB at every corner. The residue is about 0.9 fF and can't be removed with one resistor pair per bit, because a resistor pair per unit would load the tank far more.
