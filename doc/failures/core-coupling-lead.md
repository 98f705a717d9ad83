# Coupling lead short of 60 degrees at the slow corners

With the first cut's coupling stage (32 um pair at 0.4 mA a device, R_b of res_generic_po at w = 1 um and l = 7 um), the coupling testbench gave a lead of 53.6 deg at ss_hot and 56.6 deg at ss_cold at 2.05 GHz, against 60 deg. At tt it was 61.3 deg and at ff_cold 67.3 deg.

The lead is 90 deg less atan(w R_b (C_h + C_g)), and both R_b and C_h rise at the high passive corner. At ss_hot the product w R_b (C_h + C_g) was 0.74 against 0.58 for 60 deg. The pair's gate capacitance was about a third of C_h + C_g.

The coupling current is now 0.35 of the section tail, about 0.3 mA a section at code 0, so the pair was cut to 16 um (two 8 um fingers) at nearly the same current density, and R_b to l = 6.5 um (about 330 ohm). The testbench now gives 61.4 deg at ss_hot, 64.3 at ss_cold, 68.2 at tt and 73.7 at ff_cold. The lead at 1.27 GHz is 71.8 to 79.8 deg.
