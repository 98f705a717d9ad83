# DAC steps wider than two counts at the top bank codes

The band row (fll_band at most 0) failed in the fll_model run at tt on 2067b9b with 7 codes, codes 0 to 6 (2.04 to 2.11 GHz). At each of them some whole count of the 2^12-cycle window inside the code's fine range lies 1.01 to 1.08 counts from the count of the nearest DAC code, so a lock there can hunt between two DAC codes.

One count of the 2^12-cycle window is 46.5 ppm at 2.1 GHz. The DAC steps are uneven because the varactor's C-V curve is steep near the middle of the DAC range, and at code 0 the steepest step is 101.2 ppm, 2.2 counts. Lower in the band the counts are coarser and the steps smaller (51.2 ppm at code 127 against 65 ppm a count), so only the top codes missed. At ff_cold (run on 57cbecd) 44 codes missed, all above 1.93 GHz, with gaps up to 1.45 counts and a steepest step of 131.0 ppm at code 0. Both ss corners met the row, with steepest steps of 75.0 ppm (ss_hot) and 90.9 ppm (ss_cold) at code 0.

The varactor made 1.3 times wider for the hold over temperature makes the steps larger. In the run at tt on ab9a6c8, 38 codes miss, codes 0 to 37, with gaps up to 1.36 counts and a steepest step of 131.0 ppm at code 0. Codes 27 to 37 reach below 1.90 GHz, so the miss is now inside the band. In the runs on the same commit, ff_cold misses at 64 codes (15 of them in the band, gaps up to 1.88 counts), ss_cold at 16 (4 in the band) and ss_hot at none.

The row can be met with a finer DAC step where the C-V curve is steep (a ninth bit, or a ladder whose levels are denser near mid-scale), or with a tracking window of 2^11 cycles, whose count of 93 ppm at 2.1 GHz holds a 131 ppm step but doubles the locked band in ppm, which the error row must then be checked against. The row stays failing until one of these is taken.
