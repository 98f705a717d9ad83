# Loop gain at ss_hot, trim 8: larger trim steps

With the core extracted, the small-signal loop gain at ss_hot, trim 8, read 1.82 at code 0 and 1.73 at code 255 against 2. At a current-limited swing the loop gain is about the pairs' gm/ID times pi A / 16, and at ss the trim procedure already chose trim 15, so trim 8 was short of current at hot.

The trim legs are now 3, 6, 12 and 24 units (6% steps of the fixed 50) instead of 1, 2, 4 and 8, so trim 8 carries 74 units and the fast process trims down to 50 or 53. With the core redrawn and extracted and the rest of the macro as schematic (core bench, `signoff sim signoff/pufquadlc.toml core --corner ss_hot`), the loop gain at ss_hot read 2.12 at code 0 and 1.86 at code 255. The amplitude bench gave 0.616 to 0.801 V at ss_hot (trim 7), 0.624 to 0.933 V at tt (trim 3) and 0.656 to 1.069 V at ff_cold (trim 1), so the change was kept and code 0 is met.

The coupling tail stays at 20 units. With the bank, varactor and DAC extracted as well, the loop gain at ss_hot is 2.17 at code 0 and 1.88 at code 255 (core bench in the clean-clone run of 30803d1).

Code 255 stays short. The two other attempts are in the notes on the code legs and on the bank switch.
