# FLL case at code 255 aimed at 617 MHz

The logic bench run of the FLL at tt missed `fll_mid_code255` with a target of 790 counts, which is 617 MHz, far below the band. The bank search went to code 255, the DAC to 255, and the loop ended with limit high and no lock.

## Cause

The bench placed each of these targets half a bank step below code c, as the mean of the exact counts of codes c and c + 1. For code 255 the second term read the frequency table at index 256. Icarus returns 0.0 for a real array read out of range, without a warning, so the target was half the count of code 255. The RTL did what it should with a target below the band.

## Fix

For code 255 the bench takes the next count as the count of code 255 less the step from code 254 to 255. The case now aims at 1579 counts and locks at DAC code 166 with an error of -0.49 counts (logic bench at tt on db95c3b).
