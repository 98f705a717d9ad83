# CI over its 60 minutes

The clean-clone run of .ci/run on 1bfaed2 took 68 minutes against the 60 that it may never pass. The sign-off's spec group took 3,209 s of it, the planted faults 546 s and the tests 284 s. The folders of that run held 22,500 s of simulation over 8 cores, and the whole-macro transients were three quarters of it, each pinned at the 10 ps largest step (doc/time-step.md).

## Causes

- The start-up bench's seeded noise drew a new value every 10 ps. Each draw is a breakpoint, so the noise run took 177,000 time points for 400 ns where the kicked run took 40,000, 830 s a corner.
- Every whole-macro bench raised en at 5 ns and waited for the bias and the tanks' common mode, about 100 ns, before the oscillator could start. Settling times of 200 to 300 ns before the first measurement followed from that.
- The planted bank fault reran the whole bank bench, large-signal and settling transients included, at four corners on one core (544 s), although its row is a small-signal one.
- The band-search testbench ran its 400 cases on one core, 255 s in the tests and again in the logic bench and its two planted faults.
- The transistor band search (1,120 s on one core) starts late, because benches start in the order of the rows that use them.

## Fixes

- The start-up noise is a PWL through samples 50 ps apart (doc/failures/startup-noise-held-draws.md). The noise run fell from 177,000 to 46,000 time points at 10 ps and 20,000 at 20 ps.
- Benches that judge a steady state start with en high from the operating point and kick tank I at 1 and 6 ns. At tt the tank reached 0.68 V in 10 ns, and its amplitude and frequency settled within 0.01% and 0.05 MHz by 150 ns, so their first states end at 150 ns (mismatch at 110 ns, power at 180 ns, top at 200 ns). Only the start-up bench still raises en.
- Benches whose rows judge no absolute frequency run at a 20 ps largest step (doc/time-step.md), which halves their time points. freq and the model bench keep 10 ps.
- The bank's large-signal steps and settling moved to a bench of their own, bank_large, so the fault's row runs in 5 s a corner.
- The testbench's case list runs in four shards in parallel, with counts merged, in the logic bench and in the tests, and the search bench on the model splits its target list over four runs.

A first clean-clone run with the start from the operating point alone, on 7bccac9, was stopped after 50 minutes in the spec group, where it had reached the model bench; other simulations shared the machine for its last 20 minutes. Started from the operating point, every state oscillates, at about 3.9 Newton iterations a step at ss_cold against about 2 for a quiet tank, so the shorter runs saved less than their length. With eight runs at once, each ran about 1.4 times slower than alone.

The clean-clone run of .ci/run on 90e8d58, with all of these, took 47 minutes: 2 minutes of tests, 2,345 s for the spec group and 305 s for the planted faults. The transistor band search still starts late and ran from minute 18 to minute 38 of the sign-off, so it sets the spec group's length. The aim of 30 minutes is not met.
