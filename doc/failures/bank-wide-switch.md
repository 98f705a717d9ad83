# Bank: one wide switch per bit

The first bank had one nfet_01v8 per bit, 16 um a unit (2048 um and nf = 512 for bit 7). At tt the 127 to 128 step came out at 1.68 LSB, the 63 to 64 step at 1.15 LSB, and the bank Q at code 0 was 12 at 1.9 GHz.

The kit's nfet_01v8 model uses fixed 50 ohm body resistors (rbodymod = 1) for every instance, whatever its width. Behind a wide device they carry nearly 300 fF of junction capacitance, so the off-state capacitance per unit of bit 7 fell about 2% below that of bit 6 and the large bits became lossy. The per-unit off capacitance of a small probe device was flat up to about 256 um and then dropped, while the same device without junction areas stayed flat.

We then placed one 12 um switch (nf = 3) for each unit, repeated per bit, so every part of the bit scales with its unit count, and later grouped bits 3 to 7 into one 96 um switch per 8 units (see the note on the bank's switch count). The 127 to 128 step went to 1.06 LSB at tt and the code-0 Q to 45, which is now set by the bias resistors. This departs from the plan's one device per bit, and matches a layout in which every unit switch has its own substrate taps.
