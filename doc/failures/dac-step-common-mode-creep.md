# DAC step read against a frequency that was still moving

The first run of the dac_step bench at tt took each step as the frequency 320 ns after the change less the frequency over the 20 ns before it, with the change at 250 ns. The bench stopped on its own settling check: over the two windows before the change the frequency at DAC 128 read 1.62004 and then 1.62038 GHz. Taken as it stood, the step from DAC 128 to 64 read +5.94 MHz against the model's +4.64 MHz, 28% large.

The amplitude had settled by then (0.775 V in both windows), but the tanks' common mode was still creeping, and through the varactor's bias it moves f wherever the C-V curve is steep. At DAC 192 (about 1.35 V), on the flat part of the curve, f did not move after the change, while at DAC 64 it still crept by 0.4 MHz between 290 and 570 ns.

The bench now runs a third transient that stays at DAC 128, and each step is the difference from it over the same window, 320 ns after the change, so both sides carry the same creep. The settling check on each window now allows 2% of the smaller model step instead of 1.4 MHz.

## Start from the operating point

The creep came from the enable transient itself. The benches raised en at 5 ns, and the bias, the tanks' common mode and the varactor channels were still settling 250 ns later, so even the reference run left a 9.6% step error at tt in the clean-clone run of 1bfaed2 (+4.726 MHz against the model's +4.313 MHz from DAC 128 to 64). Every bench that judges a steady state now starts with en high from the operating point, where all of these are settled, and a kick 1 ns later starts the tanks. At tt the steps read +4.267 and -4.160 MHz against +4.313 and -4.101 MHz, an error of 1.45% (signoff sim of dac_step on e49527f). The reference run stays.
