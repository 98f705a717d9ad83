# Python model

The model (package `model/`) treats one tank and its core section as admittances in parallel at the tank's differential port. Each block's admittance comes from a small ngspice testbench that the model writes and runs at the corner under test, through the corner's header and the cells that signoff hands it, so the extracted core is the one simulated. Nothing is read from an earlier run.

We take every nonlinear block at its fundamental, driven by the swing it sees in the oscillator. The tank then oscillates where the total admittance vanishes:

- the susceptance sets the frequency, Im Y(f, A) = 0;
- the conductance sets the differential peak amplitude A, Re Y(f, A) = 0.

The two are solved in turn until the frequency moves by less than 1 kHz.

## Equations

| Quantity | Equation |
|---|---|
| total admittance | Y = Y_coil + G_bank + G_var + G_core + j w (C_bank + C_var + C_core) |
| coil | Y_coil = 1/R_p + 1/(R_s + j w L) |
| bank at a code | C_bank(code) = C_bank(0) + sum over set bits k of (C_on,k - C_off,k), and the same for G_bank |
| varactor | G_var, C_var at vtune and amplitude A, fundamental of the large-signal current |
| core, buffer and wires | G_core, C_core at A and f with tank Q driven 90 degrees behind tank I |
| amplitude | Re Y(A) = 0, which tends to A = (4/pi) I_tail R_p once the pairs switch fully |
| loaded tank | G = Re(Y_coil) + G_bank + G_var, C = C_bank + C_var + C_core, Q_L = w C / G |
| carrier power | P = A^2 G / 2 |
| noise factor | F = S_i / (4 k T G), with S_i the noise current density at the tank from .noise |
| resonator phase | phi = atan(B_c / G), with B_c the coupling's susceptance |
| phase noise | L(df) = 10 log[(2 F k T / P) (1 + (f0 / (2 Q_L df))^2)] + 20 log(1/cos phi) + 3 dB |
| I/Q error | e = w dC / (2 G_c) cos^2 phi for a capacitance difference dC between the tanks |

The core's admittance includes the coupling pair's current, so the coupling's quadrature current moves the frequency off the LC resonance without a separate term. G_c and B_c are the difference between the core driven with tank Q in quadrature and with tank Q held still. The 3 dB allows for the second tank, whose noise reaches the first through the coupling. The 1/f^3 region is not modelled, because .noise gives no upconversion of flicker noise, so the phase noise is an estimate of the 1/f^2 region and is labelled as an estimate wherever it is printed.

## Parameters

| Parameter | Testbench (deck written by the model) | Figure |
|---|---|---|
| L, R_s, R_p | `bank`: AC of qlc_coil from 1.1 to 2.4 GHz | least-squares fit of Y_coil |
| C_bank(0), G_bank(0), each bit's step | `bank`: AC of nine qlc_bank instances (code 0 and each bit alone) on the bias block's vsw | Y = (I_n - I_p)/2 at 1 V differential |
| G_var, C_var | `varactor_1.25`, `varactor_2.15`: transient of qlc_varactor at vtune 0.1 V, vdd/2 and vdd - 0.1 V, 0.4 to 1.3 V differential peak, periods 3 to 6 | fundamental of the differential current |
| G_core, C_core | `core_N`: transient of qlc_core (extracted) with both buffers, 40 fF a tank node and 70 fF a buffer output, tanks driven by floating sources, 10 ns then 6 periods | fundamental of the current into the core |
| I_tail | same runs | core supply current over two sections |
| S_i | `noise`: .noise of both tanks, core, bias and buffers at the operating point, output over the transimpedance of a test current at tank I | at the carrier |
| kit noise check | `noise`: a res_high_po, a res_generic_po and an nfet in the same deck | 4kTR within 0.8 to 1.25, nfet drain noise 5 times its own output resistance's |
| G_c, B_c | `coupling_0`, `coupling_1`: the core at the operating point, tank Q driven and held | difference of the two |

The core is run at three amplitudes (0.4, 0.8 and 1.2 V) at 1.7 GHz and at three frequencies (1.25, 1.7 and 2.15 GHz) at 0.8 V, for each of the four states of the tail legs on code6 and code7. The amplitude grid is interpolated linearly and the frequency grid by a parabola, added as a separable correction. Each core case is a deck of its own, because cases in one deck share the smallest time step and run several times slower.

## Trim and figures

The trim is chosen as the amplitude procedure chooses it (trim.py, geometric mean of A at codes 0 and 255 on 0.78 V), from the model's own amplitudes at trims 0 and 15. These come from the same testbenches run under the corner's header with 1.8 V and 27 C, at vtune 0.9 V, with the core taken at 2.05 GHz for code 0 and 1.25 GHz for code 255. Every figure at the corner is then taken at the chosen trim.

The `model` bench (benches/model.py) prints:

| Figure | Meaning |
|---|---|
| freq_error_pct | worst of codes 0 (vtune 0.1 V), 127 (vdd/2) and 255 (vdd - 0.1 V) of the model against the whole macro on transistors at the same corner and trim, from one chained transient (250 ns, then 120 ns a state, 20 ns windows) |
| pn_1m_dbc | phase noise estimate at 1 MHz from 1.90 GHz, at the code nearest 1.90 GHz with vtune at vdd/2 |

It also writes tuning.csv, amplitude.csv and phase_noise.csv into the run's folder for the datasheet, and tuning_table.txt (256 lines of code and frequency at vdd/2).

## Bank MSB fault

The bank's steps are measured bit by bit, so the planted bank fault (bit 7 with half its units) halves bit 7's step in the model. The tuning table then rises from code 127 to code 128, which `model.tank.reversals` reports and the bench prints.
