# Lock does not hold over temperature

The hold row (fll_hold_lsb at least 0) failed in the fll_model run at ss_hot on 2067b9b with -65.2 LSB. A lock made on the -40 C table at code 49 and DAC 71.4 (target 2177, 1.7008 GHz) needs a DAC code of -65.2 on the 105 C table, and a lock made hot at code 36 and DAC 183.2 needs 282.9 cold.

The fine range was short of 1 + 2 delta bank steps at codes 0 and 127. The varactor was then made 1.3 times wider, and the run at ss_hot on ab9a6c8 gives:

| Varactor | Code | Fine range at 105 C (bank steps) | Fine range at -40 C | Drift from -40 to 105 C | 1 + 2 delta |
|---|---|---|---|---|---|
| first cut | 0 | 2.40 | 2.43 | -0.80 | 2.60 |
| first cut | 127 | 2.93 | 2.21 | -0.64 | 2.28 |
| first cut | 255 | 2.40 | 2.44 | -0.42 | 1.84 |
| 1.3 times wider | 0 | 3.12 | 3.15 | -0.87 | 2.74 |
| 1.3 times wider | 127 | 3.81 | 2.85 | -0.71 | 2.42 |
| 1.3 times wider | 255 | 3.11 | 3.16 | -0.50 | 2.00 |

The row still failed with the wider varactor, at -49.4 LSB (a cold lock at code 44 and DAC 68.5, target 2207). The guards were the cause. The varactor's C-V curve is flat near DAC 0, so the drift costs far more LSB at the low end than in the middle, and a lock near GUARD_LOW = 64 has no room left. Over the codes that meet the band, a lock holds at the other temperature only between DAC 121 and 159 with the first varactor, and between 113 and 169 with the wider one. Between 113 and 169 the wider varactor covers 1.16 to 1.62 bank steps at every band code at both temperatures, so every acquisition can end inside.

With GUARD_LOW = 113 and GUARD_HIGH = 169 in a copy of the logic, the Icarus locks on both ss tables of that run ended inside the guards for every in-band target, within 69.7 ppm and 74,149 cycles, and held at the other temperature with at least 50.3 LSB to spare. The bench's own figure with `--guards 113 169` is 30.4 LSB, because it holds every code that the guards allow. The fix is to set the logic's guards to 113 and 169, and the bench's default with them.

## With the two-section varactor

The two-section varactor (8673d13) is no longer flat near DAC 0, because its lower section's step lies near DAC 70. In the fll_model run at ss_hot on that commit the row gives -23.8 LSB with the logic's guards of 64 and 191, and the drift places the guards at 87 and 169. Held offline on the same two tables, the least margin is +4.1 LSB with guards of 87 and 169, and +8.2 LSB with 113 and 169. The narrower pair no longer fits this varactor, because the DAC range between 113 and 169 covers only 0.74 to 1.08 bank steps over the band codes, where 87 to 169 covers 1.10 to 1.59. The guards to set in the logic and in the bench's default are therefore 87 and 169.
