# Bank: Q at code 255 with the 27 fF unit

The bank's Q at code 255 (1.4 GHz, differential admittance) misses 150 at every switch width that keeps C(0) in its budget. We ran the switch width per unit with the same 27 fF unit, bias resistors and rail:

| Switch a unit | Bank C(0) at tt | Q at code 255, tt | Q at code 255, ss_hot |
|---|---|---|---|
| 12 um | 0.954 pF | 134 | 77 |
| 14 um | 1.053 pF | 157 | 90 |
| 16 um | 1.145 pF | 179 | 103 |
| 20 um | 1.309 pF | 224 | 129 |

C(0) of the tank must stay at 1.30 pF or less at tt with about 0.3 pF outside the bank, so the bank's share is about 1.0 pF. We kept 12 um. The 14 um of the plan would put C(0) at about 1.35 pF, and Q of 150 at ss_hot would need about 24 um and about 1.5 pF of bank capacitance at code 0.
