# Core operating point

Each section of the core is a DC cross-coupled PMOS pair, an NMOS pair whose gates are coupled through cap_mim_m3_1 and biased from a replica, a mirror tail and a coupling pair on the other tank. The PMOS pair sets the tank common mode at vdd - Vsg. The NMOS gates are AC-coupled because both pairs DC cross-coupled would need about 2.0 V at ss_cold.

## Sizes

The pairs use 8 um fingers at L = 0.15 um. Every tail leg is made of one 0.57 um finger at L = 0.5 um, the reference's length, which carries about 11.5 uA at tt.

| Device | Size | Notes |
|---|---|---|
| PMOS pair (xmpp, xmpn) | 128 / 0.15 um, 16 fingers | |
| NMOS pair (xmnp, xmnn) | 64 / 0.15 um, 8 fingers | |
| gate coupling (xcgp, xcgn) | cap_mim_m3_1, 16 x 16 um | about 12 times the NMOS gate capacitance |
| gate bias (xrgp, xrgn) | res_high_po, 0.35 x 12.6 um | about 12 kohm to vbn |
| tail, fixed (xmt0) | 50 units | |
| tail, trim (xmt1 to xmt4) | 3, 6, 12 and 24 units | 6% steps of the fixed part |
| tail, band legs (xmt6, xmt7) | 16 and 32 units | on code6 and code7 |
| coupling pair (xmcp, xmcn) | 16 / 0.15 um, 2 fingers | |
| C_h (xchp, xchn) | cap_mim_m3_1, chw x chw, chw = 5 um | about 50 fF |
| R_b (xrbp, xrbn) | res_generic_po, 1 x 6.5 um | about 330 ohm |
| coupling tail (xmct, xmc6, xmc7) | 20, 6 and 12 units | 0.35 of the section tail at every code |

The replicas in qlc_bias follow the pairs. The NMOS replica is 14 um (4 fingers) at 100 uA on 3 kohm, and the coupling replica is 5.2 um (2 fingers) at 50 uA on about 6.4 kohm. vbn takes 100 uA so that the four coupled gates charge sooner after enable.

## Tail current and the band legs

The figures in this note come from a bank of 27 fF units with 12 um switches and no fixed capacitor, the bank that the 4.5 nH tank is planned around.

Rp falls with frequency, from about 580 ohm at code 0 to 370 ohm at code 255 at tt, so a flat tail gave either too much swing at code 0 or too little loop gain at code 255 (see the note on the flat tail). The tail therefore steps up with the two top bits of the bank code.

The section currents in this table were simulated with the 2% trim steps that came before the loop-gain fix, when trim 8 carried 58 units.

| Codes | Tail units at trim 8 | Section current at tt (tail and coupling) |
|---|---|---|
| 0 to 63 | 58 | 0.90 mA |
| 64 to 127 | 74 | 1.1 mA |
| 128 to 191 | 90 | 1.4 mA |
| 192 to 255 | 106 | 1.6 mA |

The trim legs are now 3, 6, 12 and 24 units, so trim 8 carries 74 units, which brings the small-signal loop gain at ss_hot, code 0, from 1.82 to 2.12 (see the note on the loop gain at hot). The coupling tail stays at 20 units, 0.40 of the tail at trim 0 and 0.21 at trim 15. The trim is chosen per process at 1.8 V and 27 C. It picks trim 3 at tt, 1 at ff and 7 at ss (signoff sim of the amplitude bench at each corner on 2026-12-24, with this core extracted and the rest of the macro as schematic).

| Amplitude at the chosen trim | Trim | Code 0 | Code 63 | Code 127 | Code 192 | Code 255 |
|---|---|---|---|---|---|---|
| tt | 3 | 0.715 V | 0.624 V | 0.728 V | 0.933 V | 0.863 V |
| ss_hot | 7 | 0.746 V | 0.616 V | 0.669 V | 0.801 V | 0.726 V |
| ff_cold | 1 | 0.716 V | 0.656 V | 0.805 V | 1.069 V | 1.012 V |

Code 63 is the lowest frequency that gets no code leg, so it has the least margin at ss_hot, and code 192 the highest frequency with both legs, so it has the least margin under the ceiling at ff_cold.

## Node voltages at trim 8

From the core testbench, with the other section's coupling inputs held at the tank's common mode.

| Node | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tank common mode, code 0 | 0.99 V | 0.62 V | 0.89 V | 1.12 V |
| tank common mode, code 255 | 0.94 V | 0.58 V | 0.83 V | 1.08 V |
| tail drain, code 0 | 0.34 V | 0.30 V | 0.37 V | 0.31 V |
| tail drain, code 255 | 0.31 V | 0.27 V | 0.34 V | 0.28 V |
| vbn | 1.10 V | 1.15 V | 1.14 V | 1.05 V |
| vbc | 1.08 V | 1.12 V | 1.11 V | 1.04 V |

The NMOS pair keeps about 0.31 V of Vds at the crossing point at ss_cold, code 255, the tightest case. The wider PMOS pair and the lower current put the common mode about 0.1 V higher than in the first cut.

## Loop gain and tank loading

The core testbench drives each tank differentially with an AC current, with and without the core, and takes the core's admittance as the difference. The loop gain is the core's negative conductance over the loaded tank's conductance at the frequency where the whole admittance has no imaginary part.

| Figure, trim 8 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| loop gain, code 0 | 2.35 | 2.60 | 2.01 | 2.95 |
| loop gain, code 255 | 2.30 | 2.40 | 1.79 | 3.20 |
| core capacitance on the tank, differential | 206 fF | 217 fF | 210 fF | 200 fF |

At a given swing the loop gain rests on the pairs' gm/ID alone, because the tail that sets the swing also sets gm. Wider pairs buy little of it at a high price in tank capacitance, and code 255 at ss_hot stays below 2 (see the note on the flat tail).

## Coupling lead

The lead is 90 deg less atan(w R_b (C_h + C_g)). R_b and C_h both rise at the high passive corner, so ss_hot has the least lead.

| Lead, C_h of 50 fF | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| at 2.05 GHz | 68.2 deg | 64.2 deg | 61.3 deg | 73.6 deg |
| at 1.27 GHz | 76.3 deg | 73.7 deg | 71.7 deg | 79.8 deg |
