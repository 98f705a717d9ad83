# CI over its 60 minutes on a slower machine

The clean-clone run of .ci/run on 970fc58 took 52 minutes here, but the project's own CI ran the same commit in 80 minutes (4,780 s) and failed. Two runs hit their time-outs there: the transistor band search at tt after 30 minutes (1,229 s here) and the frequency-locked loop at ss_hot after 20 minutes (951 s here). A whole-macro transient of the mismatch bench that took 45 s in the sign-off here ran in 68 s alone on the machine of the next session, so the CI's machines can be about 1.5 times slower a core, and the sign-off, which is bound by its 8 cores, has to fit on those.

## Causes

- The whole-macro netlist carried the bank's 24-finger switch devices one by one (34 a bank) and the varactor's 36 fingers a block, each a BSIM4 instance with its own body network. The bank's equal devices and the varactor's identical fingers are the same device several times over.
- The DAC bench found its transfer with an op at each of the 256 codes, 32 s of its 42 s, and ran that whole deck in each of its 30 mismatch samples (29 minutes of CPU at tt).
- The frequency-locked loop's table simulated the varactor at all 42 vtunes of its grid in one deck, which took 243 s where the same instances in 14 decks of 3 vtunes take 14 x 5 s. The ss_hot run builds two such tables.
- The model's solve fitted the core's frequency polynomial and summed the bank's 28 bit pairs again at every admittance it evaluated, 21 ms a solve and 9,472 solves a table.
- The loop's rows came last in the row order, so its longest run started in the last third of the spec group.

## Fixes

- `make extract` writes equal devices in parallel as one instance with m and mult (scripts/merge_fingers.py, `--fingers 24` for the bank and `--identical` for the varactor). ngspice evaluates the instance once and the kit's mismatch term divides by mult as for that many devices. At tt the mismatch bench's run fell from 85 s to 61 s and gave the same I/Q error (0.371535 deg), and bank_large gave the same 127 to 128 step (1.0016 LSB).
- The DAC's transfer is one DC sweep of a code source whose bits are added to the bit sources, so every other run sees the bit sources alone. The deck takes 10 s at tt (DNL -0.048507 LSB against -0.048465 with an op a code), and the 30 samples 163 s of CPU.
- The varactor decks hold 3 vtunes each and run two at a time. Each instance is independent and every deck runs the same fixed step; the loop's error at tt moved from 62.5 to 57.2 ppm with the new extraction and the split decks, within the spread that the DAC's quantisation gives a worst case.
- The core's polynomials, the bank's value at a code and the varactor's columns are computed once. A solve takes 3 ms and gives the same frequency to the hertz.
- The loop's configuration is included first, so its runs start with the first whole-macro benches.

The fll_model bench at tt fell from 572 s to 244 s and search_model from 136 s to 93 s, the latter two measured on the slower machine.

One more option was tried and dropped: ngspice's bypass (skip a device whose voltages moved less than the tolerance) cut a whole-macro run by 15%, but moved f_code0 at tt from 2.0201 to 2.0115 GHz at 10 ps, so no bench uses it.
