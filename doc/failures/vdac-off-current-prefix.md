# Off-state current read as a missing unit prefix

At ss_cold and ff_cold signoff would not judge the DAC's supply current with fll low. The figure was 2.5e-5 uA at ss_cold and 6.3e-4 uA at ff_cold, which is leakage of the input inverters with the ladder floating, and a value that far below a limit of 1 uA looks like a figure printed in the wrong unit.

The bench keeps the row in uA, and the bench entry lists current_fll_low_ua in as_printed, so the small figure is judged as printed.
