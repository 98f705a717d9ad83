# Transient time step of the whole-macro benches

The whole-macro benches run ngspice's transient with a largest step of 10 ps (`--tmax` of `benches/macro.py`), where the first cut used 5 ps. We compared the two on the schematic at tt, 1.8 V, 27 C, with the same header and cells, running `benches/macro.py` directly:

| Bench | Figure | 5 ps | 10 ps | Difference |
|---|---|---|---|---|
| freq | f_code0_ghz | 2.17947 | 2.17694 | -0.116% |
| freq | f_code255_ghz | 1.24180 | 1.24134 | -0.037% |
| top | i_lead_deg | 89.9565 | 89.9562 | -0.0003 deg |
| top | div_ratio | 15.9999 | 15.9998 | |
| freq | CPU time | 249 s | 160 s | |
| top | CPU time | 187 s | 128 s | |

The frequency error is the trapezoidal rule's warping, about (w h)^2/12, so it grows with frequency and always reads low. At code 0 it makes the f_code0 row pessimistic by 0.12%; at code 255 it makes f_code255 optimistic by 0.04%, which is small against the 3% margin that the tuning plan keeps. The I/Q lead does not move. The span bench divides two frequency differences taken at nearly the same frequency, so the warping cancels there.

## 20 ps where no absolute frequency is judged

The benches whose rows are ratios, amplitudes, leads, times or decisions now run at 20 ps: span, startup, amplitude, mismatch, top, power, search_tran and dac_step. freq and the model bench's transistor run keep 10 ps, because their rows judge absolute frequency. We compared the two steps at tt on the extracted core, each bench started from the operating point (signoff sim at 10 ps on 7bccac9, and at 20 ps on fd9568a; the start-up rows at both steps with the PWL noise of fd9568a):

| Bench | Figure | 10 ps | 20 ps |
|---|---|---|---|
| span | span_steps at codes 0, 127, 255 | 3.8889, 6.2796, 3.7121 | 3.8917, 6.2570, 3.7134 |
| amplitude | amp_vpk at codes 0, 127, 255 | 0.70686, 0.71956, 0.85490 V | 0.70727, 0.71979, 0.85508 V |
| amplitude | recovery_pct | 0.46% | 0.38% |
| top | i_lead_deg | 90.7756 | 90.7569 |
| top | div_ratio | 16.0000 | 15.9998 |
| startup | t90_ns from noise, from the kick | 111.87, 127.39 | 111.95, 127.54 |
| startup | i_lead_deg from noise, from the kick | 90.820, 90.781 | 90.828, 90.779 |
| search_tran | correct_decisions | 2 | 2 |
| dac_step | steps from DAC 128 to 64 and to 192 | +4.267, -4.160 MHz | +4.234, -4.126 MHz |
| dac_step | dac_step_error_pct | 1.45 | 1.82 |

The frequency itself reads 0.43% low at 2.09 GHz and 0.35% low at 1.62 GHz at 20 ps, as the warping predicts, and the ratios move by at most 0.4%. The search bench's trial chain runs at the full 20 ps while its search run takes 12.9 ps on average, held down by the dividers' edges and the cosimulation's events, so the frequency in a window reads up to 0.15% above its trial's settled value; the decisions' margins are 10% and 3.9% of the target. Mismatch samples 1 and 2 read 0.2377 and 1.0982 deg at 20 ps and 110 ns, against 0.2070 and 1.0840 deg at 10 ps and 150 ns, most of it from the shorter settling.
