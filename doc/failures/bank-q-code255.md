# Bank: Q at code 255 below 150

Before the fixed 1.1 pF was added to the bank, its Q at code 255 (1.4 GHz) was 102 at tt, 87 at ss_cold and 55 at ss_hot, against 150 at ss_hot in the plan.

The on-state loss is the switch resistance in series with half the unit MIM, and the off-state capacitance is set by the same switch. With nfet_01v8 at L = 0.15 um the on resistance at ss_hot is 1100 to 1300 ohm um and the off capacitance about 0.68 fF per um on each node, so Q at code 255 and the bank's share of C(0) move together. We ran three switch widths per unit with the same 37.8 fF unit:

| Switch a unit | C(0) of the bank at tt | Step at tt | Q at code 255, ss_hot |
|---|---|---|---|
| 12 um | 0.96 pF | 15.2 fF | 55 |
| 16 um | 1.17 pF | 14.3 fF | 81 |
| 20 um | 1.36 pF | 13.6 fF | 103 |

By extrapolation, Q of 150 at ss_hot would need about 30 um a unit and a larger unit MIM, so about 1.8 pF of bank capacitance at code 0, which breaks the 2.41 pF budget for C(0). We kept 12 um, which holds the off-state budget near 1 pF, and left the row unmet. The amplitude budget has to absorb a bank loss factor of about 1.17 at ss_hot, code 255, instead of 1.11.

The fixed MIM that was added later is nearly lossless, so the bank bench's Q now includes it and reads higher for the same switch loss.
