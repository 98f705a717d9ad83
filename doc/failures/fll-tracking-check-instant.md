# Tracking case judged in the window after a step

On the small tuning table of the tests (tests/cases/tank_table.txt) the logic bench missed `tracking_1500MHz_up`. The loop had locked at DAC code 144 and followed the rise of 0.1 bank steps to 149, with an exact error of 0.60 counts, but locked was low at the moment of the check. The same case passed on the model's table at tt.

## Cause

On that table one DAC code moves a 4096-cycle window by 0.5 to 0.7 counts. A code whose exact error lies between one and two counts gives a count of one or two over the target depending on the phase of the window, so the loop can take its last step several windows after the drift has stopped. The RTL clears locked in the window that asks for a step, as it must, and sets it again in the next one. The bench judged the lock a fixed ten windows after the drift, and that fell in the window of such a step.

## Fix

After the fixed number of windows the bench waits up to one more window for locked before it judges the case, for the rise and for the fall. The checks themselves, a lock within two counts and a DAC moved by at least three codes, are unchanged.
