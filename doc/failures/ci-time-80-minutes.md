# CI over its 60 minutes on a slower machine

The clean-clone run of .ci/run on 970fc58 took 52 minutes here, but the project's own CI ran the same commit in 80 minutes (4,780 s) and failed. Two runs hit their time-outs there: the transistor band search at tt after 30 minutes (1,229 s here) and the frequency-locked loop at ss_hot after 20 minutes (951 s here). A whole-macro transient of the mismatch bench that took 45 s in the sign-off here ran in 68 s alone on the machine of the next session, so the CI's machines can be about 1.5 times slower a core, and the sign-off, which is bound by its 8 cores, has to fit on those.

## Causes

- The whole-macro netlist carried the bank's 24-finger switch devices one by one (34 a bank) and the varactor's 36 fingers a block, each a BSIM4 instance with its own body network. The bank's equal devices and the varactor's identical fingers are the same device several times over.
- The DAC bench found its transfer with an op at each of the 256 codes, 32 s of its 42 s, and ran that whole deck in each of its 30 mismatch samples (29 minutes of CPU at tt).
- The frequency-locked loop's table simulated the varactor at all 42 vtunes of its grid in one deck, which took 243 s where the same instances in 14 decks of 3 vtunes take 7 s a deck run alone, and 4 to 5 s a deck in the bench. The ss_hot run builds two such tables.
- The model's solve fitted the core's frequency polynomial and summed the bank's 28 bit pairs again at every admittance it evaluated, 21 ms a solve and 9,472 solves a table.

## Fixes

- `make extract` writes equal devices in parallel as one instance with m and mult (scripts/merge_fingers.py, `--fingers 24` for the bank and `--identical` for the varactor). ngspice evaluates the instance once and the kit's mismatch term divides by mult as for that many devices. At tt the mismatch bench's run fell from 85 s to 61 s and gave the same I/Q error (0.371535 deg), and bank_large gave the same 127 to 128 step (1.0016 LSB).
- The DAC's transfer is one DC sweep of a code source whose bits are added to the bit sources, so every other run sees the bit sources alone. The deck takes 10 s at tt (DNL -0.048507 LSB against -0.048465 with an op a code), and the 30 samples 163 s of CPU.
- The varactor decks hold 3 vtunes each and run two at a time. Each instance is independent and every deck runs the same fixed step; the loop's error at tt moved from 62.5 to 57.2 ppm with the new extraction and the split decks, within the spread that the DAC's quantisation gives a worst case.
- The core's polynomials, the bank's value at a code and the varactor's columns are computed once. A solve takes 3 ms and gives the same frequency to the hertz.
- The whole-macro transients run with ngspice's KLU solver. Run side by side on an idle machine, the mismatch deck at tt took 51 s against 67 s and the freq deck 180 s against 248 s, with the same I/Q error (0.3715350 deg) and the same f_code0 and f_code255 (2.02013 and 1.22965 GHz). The block and model decks keep the default solver: the bank's large-signal deck and the loop's table ran no faster with KLU, and KLU stops .noise with an error.

The fll_model bench at tt took 244 s on the slower machine, against 572 s in the sign-off of 970fc58, and search_model 93 s against 136 s.

A clean-clone run of 003ddbb (all of the above but KLU) on the slower machine reached the transistor band search 31 minutes into the sign-off, against 17 minutes in the run of 970fc58 on the faster one, and was stopped there; its figures up to that point equalled those of 970fc58 (f_code0 1.94488 GHz at ss_hot, f_code255 1.32817 GHz at ff_cold, the I/Q error's sigma 0.736 deg against 0.711 with the new mismatch draws). Listing the loop's configuration first among the includes did not move its runs forward: the rows of the locked limits file start first whatever the order.

One more option was tried and dropped: ngspice's bypass (skip a device whose voltages moved less than the tolerance) cut a whole-macro run by 15%, but moved f_code0 at tt from 2.0201 to 2.0115 GHz at 10 ps, so no bench uses it.

The clean-clone run of .ci/run on 19ad863, with all of these, took 53 minutes (3,160 s) on the slower machine: 157 s of tests, 2,471 s for the spec group and 442 s for the planted faults, against the 80 minutes in which the project's CI ran 970fc58. Every figure equals the run of 970fc58 within the solver's roundoff, except the mismatch samples, whose draws changed with mult (sigma 0.736 deg for the I/Q error, 0.049 LSB for the DAC's DNL). The transistor band search is still the longest run, 1,269 s from minute 20 of the sign-off, and the last 5 minutes of the spec group run it alone. Its deck takes 110,853 time points for 1,425 ns where the chained trials take 20 ps a point, because each edge of the reference clock and each event of the cosimulation bridges is a breakpoint. The aim of 30 minutes is not met.

The clean-clone run of the next commit, 74bcdef, whose only code changes write the same merged netlists and the same DAC figures, took 50 minutes (2,998 s) on the same machine: 141 s of tests, 2,307 s for the spec group and 454 s for the planted faults.
