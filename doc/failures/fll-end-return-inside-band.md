# DAC-end return that never had to leave the end

The logic bench run of the FLL at tt missed `end_below_band_back`. The target lay two counts below code 255 at DAC code 255, the loop stopped there with limit high as it should, and the bench then drifted the oscillator so that the target fell on DAC code 243. After 18 windows the DAC was still at 255, with locked high, limit low and an error of -0.89 counts, and the case asked for a DAC code other than 255.

## Cause

The fine tuning curve is flat near the DAC ends, and at code 255 a bank step is the smallest in counts of the whole band. Twelve DAC codes from the end moved the count of a 4096-cycle window by less than one, so after the drift the window at DAC code 255 was already inside the lock band. The loop was right to lock without a step. The same twelve codes at code 0 were enough, which hid the fault in the above-band case.

## Fix

The bench now walks in from the DAC end to the first code whose count differs from the end's by at least three, drifts the target onto that code, and gives the loop that many windows and eight more. The below-band case now drifts toward DAC code 221 and locks at 230 with an error of -0.99 counts, and the above-band case drifts toward 9 and locks at 7 (logic bench at tt on db95c3b).

## Second miss, with the two-section varactor

With the new varactor in the model's table the same case missed again at tt (logic bench on a4a4cf7): the loop walked in from 255 and stopped at DAC code 230 with an expected error of -0.99 counts, at the edge of the band, where the window's phase read the count two away in the last window and locked was low. The loop then takes one more step inward, as it should. The bench now allows up to four more windows for locked after the walk, and the check that the lock is good and off the end is unchanged.
