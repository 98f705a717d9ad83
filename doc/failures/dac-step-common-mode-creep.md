# DAC step read against a frequency that was still moving

The first run of the dac_step bench at tt took each step as the frequency 320 ns after the change less the frequency over the 20 ns before it, with the change at 250 ns. The bench stopped on its own settling check: over the two windows before the change the frequency at DAC 128 read 1.62004 and then 1.62038 GHz. Taken as it stood, the step from DAC 128 to 64 read +5.94 MHz against the model's +4.64 MHz, 28% large.

The amplitude had settled by then (0.775 V in both windows), but the tanks' common mode was still creeping, and through the varactor's bias it moves f wherever the C-V curve is steep. At DAC 192 (about 1.35 V), on the flat part of the curve, f did not move after the change, while at DAC 64 it still crept by 0.4 MHz between 290 and 570 ns.

The bench now runs a third transient that stays at DAC 128, and each step is the difference from it over the same window, 320 ns after the change, so both sides carry the same creep. The settling check on each window now allows 2% of the smaller model step instead of 1.4 MHz.
