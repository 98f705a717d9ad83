# Lock does not hold over temperature with the first varactor

The hold row (fll_hold_lsb at least 0) failed in the fll_model run at ss_hot on 77e8de2 with -65.2 LSB. A lock made on the -40 C table at code 49 and DAC 71.4 (target 2177, 1.7008 GHz) needs a DAC code of -65.2 on the 105 C table, and a lock made hot at code 36 and DAC 183.2 needs 282.9 cold.

| Code | Fine range at 105 C (bank steps) | Fine range at -40 C | Drift from -40 to 105 C | 1 + 2 delta |
|---|---|---|---|---|
| 0 | 2.40 | 2.43 | -0.80 | 2.60 |
| 127 | 2.93 | 2.21 | -0.64 | 2.28 |
| 255 | 2.40 | 2.44 | -0.42 | 1.84 |

The fine range is short of 1 + 2 delta at codes 0 and 127. The DAC codes also move the frequency unevenly, because the varactor's C-V curve is flat near DAC 0, so the drift costs more LSB at the low end. Over the codes that meet the band, a lock holds at the other temperature only between DAC 121 and 159. That window is 38 LSB wide, less than one bank step (about 107 LSB), so no choice of guards can make every acquisition end inside it.

The fix is the varactor resized for a fine range of at least 1 + 2 delta bank steps at codes 0, 127 and 255 at ss. GUARD_LOW and GUARD_HIGH are then set from the guard line that the bench prints at ss_hot, and they stay at 64 and 191 until then.
