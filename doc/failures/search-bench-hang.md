# Testbench hang on an unknown bank code

A copy of the RTL with the reset of `code` removed was run to see that the testbench catches it. The testbench hung instead of failing. The behavioural oscillator reads its frequency from `freq[code]`, an unknown index returned 0, and the next edge was scheduled at an infinite time, so the search task waited for the oscillator for ever.

The oscillator now stops the simulation with `$fatal` when the code is unknown while it runs. The same copy then fails in under a second with a non-zero exit status.
