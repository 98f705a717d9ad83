# Pair operating point at ss_cold

We read the Vsg of the PMOS pair and the Vgs of the NMOS pair at their balanced current density from the gm/ID tables that `scripts/gmid.py` makes (`make gmid`), at L = 0.15 um and Vds = vdd/2. Each pair device carries half of the 2.2 mA section tail at the crossing point.

| Device | Width | Current density | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| PMOS pair, Vsg | 96 um | 11.5 uA/um | 0.935 V | 1.136 V | 0.884 V | 0.953 V |
| NMOS pair, Vgs | 48 um | 22.9 uA/um | 0.822 V | 0.887 V | 0.843 V | 0.760 V |
| coupling pair, Vgs | 32 um | 12.5 uA/um | 0.771 V | 0.841 V | 0.786 V | 0.721 V |

At ss_cold the PMOS pair works at gm/ID of about 8 and the NMOS pair at about 12.

With both pairs DC cross-coupled, the stack at ss_cold needs 1.136 + 0.887 + 0.25 = 2.27 V against a 1.62 V supply, so the plan's AC-coupled NMOS gates are needed and we keep them. The NMOS gates take their bias from a replica (one pair device scaled to 50 uA on 5 kohm), which puts the tail drain near 0.25 V.

The tank common mode is then vdd - Vsg, or about 0.48 V at ss_cold against the 0.65 V that the plan assumed, which leaves the NMOS pair only about 0.23 V of Vds at the crossing point. The swing at ss_cold is therefore voltage-limited on the NMOS side, and a wider PMOS pair (lower Vsg) is the first change to try when the corners are closed.

The plan asked for the coupling pair in weak inversion (gm/ID of 20 or more). At 0.4 mA per device that needs about 400 um of width at tt, whose 340 fF of gate capacitance would take most of the C(0) budget and swamp C_h. We run it at gm/ID of about 15 instead (32 um), and the coupling testbench shows how much of the lead that costs.
