# Loop gain at ss_hot, code 255: larger code legs

With the trim legs of 3, 6, 12 and 24 units, the loop gain at ss_hot, trim 8, code 255 read 1.86 with the core extracted. We raised the legs that code6 and code7 switch from 16 and 32 to 22 and 44 units, which lifts the current at code 255 alone. The core bench at ss_hot read 2.00 at code 255 (signoff sim, core extracted, rest of the macro as schematic).

The same current reaches ff_cold. The trim procedure moved ff to trim 0, and the amplitude bench at ff_cold still read 1.122 V at code 255 and 1.177 V at code 192 against the 1.1 V ceiling. The trim scales every code alike, so it can't take back the extra swing at the top codes at ff while keeping it at ss_hot. The legs went back to 16 and 32 units.
