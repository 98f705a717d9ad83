# Varactor fine range short of the temperature drift

A lock made at one end of the temperature range must hold at the other with the same bank code, and the acquisition needs a window at least one bank step wide between the two guards, so the varactor's fine range at ss must be at least 1 + 2 delta bank steps, delta being the drift from -40 to 105 C at the same code and vtune. The first cut (16 um nfet_01v8 at 0.5 um per side, 0.46 pF coupling MIM) fell short at codes 0 and 127.

The figures below come from the model's FineTuning tables at ss_hot and at the same corner's header at -40 C, with the extracted core and the ideal DAC levels (the ladder lies within 0.2 LSB of them), through signoff sim at ss_hot.

| Varactor | Code | Fine range, -40 C | Fine range, 105 C | Drift | Needed |
|---|---|---|---|---|---|
| 16 um, 0.46 pF | 0 | 2.43 | 2.40 | -0.80 | 2.59 |
| 16 um, 0.46 pF | 127 | 2.21 | 2.94 | -0.64 | 2.28 |
| 16 um, 0.46 pF | 255 | 2.44 | 2.40 | -0.42 | 1.84 |
| 20.8 um, 0.60 pF | 0 | 3.15 | 3.12 | -0.87 | 2.74 |
| 20.8 um, 0.60 pF | 127 | 2.86 | 3.81 | -0.71 | 2.42 |
| 20.8 um, 0.60 pF | 255 | 3.16 | 3.12 | -0.50 | 1.99 |

The drift in steps grows with the varactor, because part of it is the varactor's own threshold moving with temperature. We scaled the nfet width and the coupling MIM's area together by 1.3, which keeps the varactor's share of the tank swing and leaves at least 0.37 steps of margin at every judged code. A scale of 1.5 gave 0.76 steps of margin, with the steepest DAC step at code 0 rising to 134 ppm at -40 C against 117 ppm at 1.3, so we kept 1.3. Code 0 at ss_hot falls by about 3 MHz in the model.
