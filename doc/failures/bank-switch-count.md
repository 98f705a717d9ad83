# One bank switch per unit made whole-macro transients five times slower

With one 12 um switch per unit MIM the two banks held 510 switch devices, each with the four internal body nodes of the kit's nfet model. A 250 ns whole-macro transient went from about 1 minute to 5, which would have put the corner runs beyond the CI budget.

Bits 0 to 2 keep one switch per unit, and bits 3 to 7 use one 96 um switch for every 8 units. The kit's fixed 50 ohm body resistors behind 8 units' junctions add about 3 ps, and the bank bench gave the same C(0), C(255) and step sizes as before (1.058 and 1.061 LSB at tt) with 62 devices instead of 303.
