# DAC levels from 256 copies of the DAC did not finish

The model's first cut read the DAC's 256 output levels from one operating point of 256 copies of qlc_vdac, each with its code wired to the rails. At tt the operating point was still running after four minutes, against a budget of about five minutes for the whole FLL bench at a corner, and the run was stopped.

The deck now holds one DAC whose eight code inputs are voltage sources, and the control section sets each code with `alter` and runs one operating point per code. All 256 levels take about 2 s (0.000 to 1.793 V at tt).
