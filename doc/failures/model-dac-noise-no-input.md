# DAC noise run stopped on a source without an AC value

The deck for the DAC's noise into the varactors named the vtune pin's source as the input of `.noise`, but that source had only a DC value. ngspice stops the noise analysis with "ac input not found" and leaves no `onoise_spectrum`, so the bench failed after its Icarus locks.

The source now has `ac 1`. The output noise does not depend on it, and at tt the run gives 11.55 nV/rtHz at 1 MHz on vtune_int, within 1% of 4kTR for the ladder's 8 kohm output.
