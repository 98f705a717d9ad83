# Converter duty cycle missed at the crossings

The first converter drove its first inverter straight from the mirror-loaded pair. At the four locked corners its duty cycle spanned 0.466 to 0.547, but the crossing run missed the 0.45 to 0.55 row:

| Corner | duty_2g2 | duty_1g3 |
|---|---|---|
| ss_cold_plow | 0.434 | 0.448 |
| sf_cold_lowv | 0.449 | 0.456 |
| ff_cold_phigh | 0.544 | 0.520 |
| ff_cold | 0.547 | 0.523 |

## Cause

Two terms added up. The pair's output swings between its tail node and vdd, so the middle of its swing moved from 0.87 V at ss_cold_plow to 1.22 V at ff_cold_phigh, while the trip point of the first inverter (0.84 um over 4 um) moved from 0.76 V to 0.98 V with the supply. The gap between them ran from 0.10 V to 0.24 V, which set the duty cycle high at fast corners. The pair itself was also lopsided at slow pfet corners. Its rising edge comes through the 16 um mirror, which is slowest at slow pfet corners, so the output measured at its own mean was high for 0.450 of the period at ss_cold_plow against 0.486 at ff_cold_phigh.

## Fix

- The pair's output is AC-coupled into the first inverter through a 5 um by 5 um cap_mim_m3_1, and a 21 k res_high_po from the inverter's output to its input holds it at its own trip point. The threshold now tracks process, supply and temperature, and the pair's levels no longer matter.
- The mirror is 32 um instead of 16 um, which brings the pair's high time to 0.477 to 0.482 at ss_cold_plow against 0.495 to 0.499 at ff_cold_phigh.
- The second inverter keeps 2 um and 6 um, and the first has 2 um and 5.5 um, so both trip close together.
- With the bias held by feedback, a disabled macro would leave both inverters at their trip points, and a trial without a sleep circuit drew 0.12 mA (tt) to 0.24 mA (ff_cold) per converter while disabled. A sleep leg on nbias now turns off an nfet footer under the first inverter and pulls its output high, so a disabled converter draws about 1 nA at tt and 0.3 uA at ff_hot_lowv, with out low.

A replica inverter biasing the input through a resistor was also tried. It holds the input exactly at the trip point but leaves the pair's lopsidedness uncorrected, and spread 0.461 to 0.544. The feedback resistor averages the first inverter's output, which pulls its duty cycle part of the way back toward its input bias.

## Results

From `signoff sim signoff/pufquadlc.toml c2c --corner NAME` at the locked corners and `signoff sim signoff/crossings/pufquadlc-crossings.toml c2c --corner NAME` at the crossings, on the schematic:

| Corner | duty_2g2 | duty_1g3 | swing_2g2 (x vdd) | swing_1g3 (x vdd) | current_ma_2g2 |
|---|---|---|---|---|---|
| tt | 0.510 | 0.503 | 1.073 | 1.070 | 0.714 |
| ss_cold | 0.510 | 0.499 | 1.135 | 1.133 | 0.653 |
| ss_hot | 0.516 | 0.508 | 1.089 | 1.086 | 0.663 |
| ff_cold | 0.505 | 0.501 | 1.057 | 1.051 | 0.746 |
| ff_hot_lowv | 0.507 | 0.500 | 1.060 | 1.051 | 0.696 |
| ss_cold_plow | 0.497 | 0.484 | 1.127 | 1.122 | 0.669 |
| ff_cold_phigh | 0.511 | 0.504 | 1.059 | 1.057 | 0.738 |
| sf_cold_lowv | 0.502 | 0.491 | 1.114 | 1.111 | 0.657 |
| fs_cold_lowv | 0.508 | 0.498 | 1.120 | 1.119 | 0.674 |

The bench reads one period after 5 ns, and the 2.2 GHz and 1.3 GHz chains share nbias, so a single period moves by about 0.004 from cycle to cycle. Other checks were run by hand on the bench's own netlists:

- Read 20 ns into the run at tt, ss_hot, ss_cold_plow, ff_cold_phigh and sf_cold_lowv, the duty cycle is 0.487 to 0.509 at the smallest tank swing and 0.497 to 0.514 at twice that swing.
- With the tank swing ramped from zero, out toggles rail to rail from about 0.13 V differential peak at ss_cold_plow, against the 0.55 V that the bench applies.
- The self-bias loop (inverter and xrf, broken at xrf) has a gain of 19 to 24 dB and crosses unity at 0.8 to 1.2 GHz with 91 to 102 degrees of phase margin at tt, ss_cold_plow, ff_cold_phigh and ff_hot_lowv.
- The buffer's own bench, with the new converter attached, moves by less than 0.002 V of swing and 0.1 fF of input load at tt, ss_cold, ss_hot and ff_cold.

The whole-macro `freq` and `top` benches at tt, with the core extracted, give f_code0 2.1054 GHz and f_code255 1.2293 GHz as before the change, I leading Q by 90.85 degrees (90.85 before) and div_ratio 16.0004 (15.9999 before).
