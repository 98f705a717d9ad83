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
| freq_error_pct | worst of codes 0 (vtune 0.1 V), 127 (vdd/2) and 255 (vdd - 0.1 V) of the model against the whole macro on transistors at the same corner and trim, from one chained transient started from the operating point with en high (150 ns, then 120 ns a state, 20 ns windows) |
| pn_1m_dbc | phase noise estimate at 1 MHz from 1.90 GHz, at the code nearest 1.90 GHz with vtune at vdd/2 |

It also writes tuning.csv, amplitude.csv and phase_noise.csv into the run's folder for the datasheet, and tuning_table.txt (256 lines of code and frequency at vdd/2).

## Frequency-locked loop

`model.FineTuning` gives the frequency at every bank code and DAC code at the corner. The DAC's 256 levels come from DC runs of qlc_vdac with fll high, the vtune pin held at vdd/2 through 10 kohm, one DAC stepped through the codes with `alter`. The oscillator is solved at every bank code on a vtune grid of 0.05 V and interpolated to the DAC levels by a monotone cubic. A direct solve at five grid midpoints at codes 0, 127 and 255 checks the interpolation, and the bench prints the worst distance: 0.10 ppm at tt, 3.59 ppm at ss_hot and 4.76 ppm in its -40 C table (fll_model runs on ab9a6c8). With the first varactor, a trial run at ss_hot with a 0.1 V grid gave 5.09 ppm against 2.80 ppm at 0.05 V, a tenth of a count at the top codes, so the finer grid is kept.

The fll_model bench (benches/fll_model.py) writes the table in the logic testbench's two-dimensional form and runs the band search with track high on it in Icarus, the targets split over two runs side by side. It prints:

| Figure | Meaning |
|---|---|
| fll_error_ppm | worst distance of f(code, DAC) at lock from the target, over 64 targets across 1.40 to 1.90 GHz, three at the 127/128 carry and two just inside the fine range of codes 0, 64, 127, 128, 191 and 255; a lock that never rises reads 10^6 |
| fll_cycles | longest time from start to locked, in reference cycles |
| fll_band | bank codes at which some whole count of the 2^12-cycle window inside the fine range lies more than one count from the count of every DAC code |
| fll_hold_lsb | ss_hot only: least margin to a DAC end of the DAC code that holds an in-band target after a lock at the other temperature, in either direction |
| fll_pn_dbc | estimate of the DAC's phase noise at 1 MHz from 1.90 GHz, Kv^2 Sv / (2 fm^2) |

The hold uses a second table at -40 C, built in the same run from the ss_hot header with only its temperature changed (ss_cold differs from ss_hot only in temperature). The bank search reads whole counts of a 512-cycle window and can end a code away from the exact-count search, so every code whose DAC code for the target lies between GUARD_LOW and GUARD_HIGH is held, together with the code that the search rules give. The bench also prints the fine range and the drift in bank steps at codes 0, 127 and 255, and the DAC codes between which every lock holds at the other temperature, which is where the guards belong.

Sv comes from .noise of qlc_vdac at the lock's DAC code, loaded by both tanks' varactors and the pin's 10 kohm and 2 pF. Kv is the slope of the table at the steepest of the codes on which a lock at 1.90 GHz can end.

The dac_step bench (benches/macro.py) checks the DAC slope on transistors at tt. The whole macro runs at code 90 and trim 8 with fll high, and the model's steps are solved at the same code, trim and DAC levels. The bench runs three transients, which stay at DAC 128 or step to 64 or 192 at 250 ns, and each step is read 320 ns after the change against the run that stays at 128.

| Run | Corner | Step 128 to 64 | Step 128 to 192 | dac_step_error_pct |
|---|---|---|---|---|
| dac_step on 2bd6c55 (first varactor), transistors | tt | +4.852 MHz | -3.868 MHz | 4.59 |
| model, same run | tt | +4.639 MHz | -3.858 MHz | |
| dac_step on ab9a6c8 (varactor 1.3 times wider), transistors | tt | +6.306 MHz | -4.938 MHz | 4.92 |
| model, same run | tt | +6.010 MHz | -4.958 MHz | |

## Bank MSB fault

The bank's steps are measured bit by bit, so the planted bank fault (bit 7 with half its units) halves bit 7's step in the model. The tuning table then rises from code 127 to code 128, which `model.tank.reversals` reports and the bench prints.
