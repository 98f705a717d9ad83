# DAC steps wider than two counts at the top bank codes

The band row (fll_band at most 0) failed in the fll_model run at tt on 2067b9b with 7 codes, codes 0 to 6 (2.04 to 2.11 GHz). At each of them some whole count of the 2^12-cycle window inside the code's fine range lies 1.01 to 1.08 counts from the count of the nearest DAC code, so a lock there can hunt between two DAC codes.

One count of the 2^12-cycle window is 46.5 ppm at 2.1 GHz. The DAC steps are uneven because the varactor's C-V curve is steep near the middle of the DAC range, and at code 0 the steepest step is 101.2 ppm, 2.2 counts. Lower in the band the counts are coarser and the steps smaller (51.2 ppm at code 127 against 65 ppm a count), so only the top codes missed. At ff_cold (run on 57cbecd) 44 codes missed, all above 1.93 GHz, with gaps up to 1.45 counts and a steepest step of 131.0 ppm at code 0. Both ss corners met the row, with steepest steps of 75.0 ppm (ss_hot) and 90.9 ppm (ss_cold) at code 0.

The varactor made 1.3 times wider for the hold over temperature makes the steps larger. In the run at tt on ab9a6c8, 38 codes miss, codes 0 to 37, with gaps up to 1.36 counts and a steepest step of 131.0 ppm at code 0. Codes 27 to 37 reach below 1.90 GHz, so the miss is now inside the band. In the runs on the same commit, ff_cold misses at 64 codes (15 of them in the band, gaps up to 1.88 counts), ss_cold at 16 (4 in the band) and ss_hot at none.

The row can be met with a finer DAC step where the C-V curve is steep (a ninth bit, or a ladder whose levels are denser near mid-scale), or with a tracking window of 2^11 cycles, whose count of 93 ppm at 2.1 GHz holds a 131 ppm step but doubles the locked band in ppm, which the error row must then be checked against. The row stays failing until one of these is taken.

## Distributed-bias varactor

We took neither of those. The DAC steps follow the slope of the varactor's C-V curve, which is a single bell about 0.3 V wide (half height) at ff_cold, so a finer ladder would only be needed because the curve wastes most of the DAC range. The fix spreads the curve instead.

Each side of qlc_varactor is now two sections behind their own coupling MIMs. The lower section's channel returns to vss and the upper one's to vvar, which the bias block now makes as vdd/3 from a resistor divider. Each section holds a standard and a low-threshold nfet of the same size, whose steps lie about 0.15 V apart and widen the section's own bell. The two sections' bells then fall about 0.7 V apart in vtune, near DAC 70 and DAC 160 at code 0. Every device is 5.72 um wide, 1.1 times a quarter of the 20.8 um device, which returns the range that the upper section loses near vdd at ss.

A small-signal C-V sweep of the varactor alone at 1.9 GHz (standalone decks on the corner headers) sized it. Against the 20.8 um device at 0.3 V the steepest dC/dV fell as follows:

| Sections | Steepest slope, ff_cold | Range, ff_cold | Steepest slope, ss_hot | Range, ss_hot |
|---|---|---|---|---|
| two standard, at 0 and 0.6 V | 0.52 | 1.00 | 0.55 | 0.96 |
| two mixed, at 0 and 0.6 V | 0.41 | 0.98 | 0.48 | 0.93 |
| three standard, at 0, 0.4 and 0.8 V | 0.37 | 0.99 | 0.43 | 0.93 |
| two mixed, 1.1 times wider (taken) | 0.45 | 1.08 | 0.53 | 1.02 |

Two standard sections leave two separate bells of half the height, which was not enough at ff_cold. Three sections need a third bias level, and so another port or a divider inside the varactor, while the mixed pair does almost as well on one vvar.

The fll_model runs on 8673d13:

| Corner | fll_band | Steepest DAC step at codes 0, 127, 255 (ppm) | fll_error_ppm | fll_cycles | fll_pn_dbc |
|---|---|---|---|---|---|
| ff_cold | 0 (worst gap 0.97 counts, code 2) | 91.0, 46.8, 30.8 | 53.1 | 41,221 | -139.0 |
| tt | 0 (worst gap 0.77 counts, code 1) | 73.3, 37.5, 24.8 | 70.1 | 41,221 | -137.5 |
| ss_cold | 0 | 68.4, 33.6, 22.2 | 77.1 | 41,226 | -137.6 |
| ss_hot | 0 | 64.2, 31.5, 21.0 | 59.6 | 74,149 | -135.5 |

The band row now holds at every corner. At ff_cold the steepest step at code 0 is still 2.04 counts, and the two bells meet at 89 ppm, so the margin there is small.

The fine range at ss is 3.14, 3.84 and 3.13 bank steps at codes 0, 127 and 255 (105 C) and 3.31, 3.07 and 3.30 at -40 C. The drift is -0.91, -0.75 and -0.54 steps, which leaves +0.32, +0.57 and +1.05 steps over 1 + 2 delta, against +0.37, +0.44 and +1.13 before.

The other rows that the varactor touches still hold with the same netlists (one signoff sim per bench and corner, the varactor bench on 022fa97 after its swing read moved to the lower section):

| Bench | Corner | Figures |
|---|---|---|
| freq | ss_hot | code 0 at 2.0023 GHz (2.005 before) |
| freq | ff_cold | code 255 at 1.3295 GHz |
| span | ss_cold | 2.89, 2.11 and 3.50 bank steps at codes 0, 127 and 255 |
| amplitude | ss_hot | 0.630 to 0.698 V peak, recovery 0.68% |
| startup | ss_hot | 90% at 143.8 to 170.9 ns, I leads by 90.3 deg |
| vdac | tt | DNL -0.048 LSB, sigma 0.039 LSB, INL 0.14 LSB, 60.9 uA, 0.004 uA with fll low |
| varactor | tt, ss_hot, ss_cold, ff_cold | half-capacitance margins at least 0.66 V, large-signal span at least 3.39 steps |

The channel of the lower section sits at vss, so the tank swing that reaches it (0.33 V peak at ss_hot) forward-biases its junctions slightly at the negative peak. The large-signal varactor tables of the model include the loss, and the amplitude row holds.

The DAC-step row on transistors (dac_step at tt on ceabf28) holds at 9.58% against 10%, where the one-section varactor gave 4.92%. The step from DAC 128 to 64 is +4.726 MHz on transistors against +4.313 MHz in the model, while the step to 192 agrees within 1.2%. DAC 64 lies on the lower section's step, whose channel rests at vss and is driven 0.33 V below it at each negative peak. We suspect that the junction's forward current pumps that channel's bias in the oscillator, which the model's few-period varactor run does not see. Lifting the lower section's channel a little above vss would need a second bias level in the varactor.
