# DAC level lost in the log at ff_cold

The fll_model run at ff_cold stopped with "no value for level55". The operating point of DAC code 55 needed gmin stepping, and ngspice's notes about it, written to stderr, landed in the middle of the echoed line `level55 = 0.424673` in the shared log, so the line no longer read as a figure.

The DAC levels are now echoed into a file of their own beside the log, which the model reads. The same deck at ff_cold then gave all 256 levels, 0.000 to 1.972 V, with steps of 7.38 to 7.77 mV.
