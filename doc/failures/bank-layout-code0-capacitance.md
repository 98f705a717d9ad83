# Bank layout: switch fingers' own coupling cost the code 0 frequency

With the first balanced bank layout, C(0) of one bank was 1.179 pF at tt against 0.954 pF on the schematic, and the freq bench gave 1.993 GHz at code 0, under the 2.0 GHz of the stretch row. The largest new term was between the two sides of each switch: 224 fF from swp7 to swn7, 1.75 fF a unit. In each finger the source and drain columns of li1 and met1 ran side by side over the whole 4 um, 0.23 um apart, and this capacitance bridges the off switch, so it adds to the off capacitance across the tank.

The source and drain columns now carry met1 only over the half of the finger next to their own strip, and li1 alone over the other half, so no two met1 columns face each other. swp7 to swn7 fell to 108 fF, and C(0) to 1.067 pF. The final layout, after the later changes to the strips, the dummies and the balance plates, has the same C(0). The freq bench gives 2.012 GHz at code 0 and 1.201 GHz at code 255 at tt (`signoff sim signoff/pufquadlc.toml freq --corner tt`).

This is not yet enough at ss_hot. There the freq bench gives 1.939 GHz at code 0 (`signoff sim signoff/pufquadlc.toml freq --corner ss_hot`), against 2.003 GHz with the bank's schematic, so f_code0 (1.9 GHz) holds but the stretch row of 2.0 GHz is missed. The bank still adds 113 fF to C(0) at tt: about 35 fF from p and n to vss, about 38 fF from the fringe of each unit's top plate over its own bottom plate (1.0 fF a unit), 28 fF from the balance plates and the rest from the switch nodes. The levers left are a smaller bank (fewer rows of wiring, so less to balance), a lower switch-node capacitance in the small bits, which would shrink the balance plates, and the bank switch width that C(0) can afford.
