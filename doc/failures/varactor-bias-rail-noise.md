# Varactor channel rail noisier than the DAC

The varactor's channel bias reaches the frequency through the same slope as vtune, because the capacitance follows the gate-to-channel voltage. The old vvar rail (50 uA from a PMOS mirror into 6 kohm, about 0.3 V) carried 104 nV/rtHz at 1 MHz in .noise of qlc_bias at ff_cold (a standalone deck on that corner's header), mostly the mirror's current noise. Near the middle of its step the channel moves C about 1.25 times as much as vtune does, so with the table's Kv of 31.4 MHz/V at 1.90 GHz (fll_model at ff_cold on ab9a6c8) the rail alone gave about -111 dBc/Hz at 1 MHz by Kv^2 Sv / (2 fm^2), far above the DAC's -136 dBc/Hz. No bench counts it, since the model's phase noise is a Leeson estimate of the core.

The two-section varactor needs this rail at about 0.6 V, so it is now vdd/3 from a divider of 400 kohm segments (533 kohm source) into 14 pF, which no longer hangs on en and is settled from the operating point. The same .noise gives 2.1 nV/rtHz at ff_cold, 1.9 at tt and 1.8 at ss_hot, with 41 dB of supply rejection at 1 MHz. Only the upper section follows the rail, and with Kv 17.0 MHz/V (fll_model at ff_cold on 8673d13) the estimate is about -150 dBc/Hz, 11 dB below the DAC's -139.

Each section's 100 kohm channel resistor is a similar source that stays. Its node sees about 0.35 pF, so its noise is nearly flat to 1 MHz. By the same estimate both sides together give about -128 dBc/Hz at ff_cold, a little less than the one-section varactor, whose resistors saw the whole slope. A larger resistor or a channel capacitor to vss would lower it, at the cost of the tank's Q and the bias settling after enable.
