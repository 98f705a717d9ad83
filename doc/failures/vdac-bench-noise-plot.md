# DAC bench read its noise from the wrong plot

The DAC bench printed 0 nV/rtHz of output noise at every code. Its .noise ran at one frequency point, which leaves only the spectrum plot and no integrated-noise plot after it, so the `setplot previous` that followed moved to the ac run, where onoise_spectrum does not exist. The noise was also referred to vdd, which has no ac value.

The noise now runs at two points (1 and 1.1 MHz) from the test current source, and the bench reads the first point of the spectrum. At tt the output noise is 11.6 nV/rtHz, 1.005 times 4kT Re(Z) of the output, so the poly resistors make their noise in .noise.
