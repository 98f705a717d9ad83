# Loop gain at ss_hot, trim 8

With the core extracted, the small-signal loop gain at ss_hot, trim 8, read 1.82 at code 0 and 1.73 at code 255 against 2. At a current-limited swing the loop gain is about the pairs' gm/ID times pi A / 16, and at ss the trim procedure already chose trim 15, so trim 8 was short of current at hot. We tried three changes, each with the core redrawn and extracted and the rest of the macro as schematic (core bench, `signoff sim signoff/pufquadlc.toml core`, and the amplitude bench at the corners named).

| Attempt | Code 0, ss_hot | Code 255, ss_hot | Cost |
|---|---|---|---|
| before | 1.82 | 1.73 | |
| A: trim legs of 3, 6, 12 and 24 units (6% steps of the fixed 50), coupling tail unchanged | 2.12 | 1.86 | none found: amplitude 0.616 to 0.801 V at ss_hot (trim 7), 0.624 to 0.933 V at tt (trim 3), 0.656 to 1.069 V at ff_cold (trim 1) |
| B: A with the code6 and code7 legs raised from 16 and 32 to 22 and 44 units | 2.12 | 2.00 | ff trims to 0 and still reads 1.122 V at code 255 and 1.177 V at code 192 at ff_cold, over the 1.1 V ceiling |
| C: A with 16 um of bank switch a unit instead of 12 | 2.03 | 1.91 | the small-signal resonance at code 0, ss_hot, falls from 1.993 to 1.854 GHz, below the 1.90 GHz of the top of the band |

A was kept, so code 0 is met. Code 255 is out of reach with this tail. The current at code 255 that the loop gain needs at ss_hot puts the swing at ff_cold over the ceiling, and the trim scales every code alike, so it can't separate the two. Bank Q sets the rest of the tank loss at code 255, and a wider switch spends the top-end margin. A tail that rises with temperature would lift ss_hot alone, but with a fixed 100 uA reference it needs a PTAT generator of its own with its own start-up, which this macro does not have.

Attempt A changed the coupling ratio at trim 8 from 0.34 to 0.27. At the trims that the procedure picks it stays between 0.32 and 0.40, as before. A first cut of A with the coupling tail raised to 26 units kept 0.35 at trim 8, but left ff at trim 0 with 1.069 V at code 192 and no trim code below it, so the coupling tail was left at 20 units.
