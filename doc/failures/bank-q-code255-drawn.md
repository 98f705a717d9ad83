# Bank Q at code 255 with the bank drawn

Once drawn, the bank's Q at code 255 read 130.9 at tt and 75.7 at ss_hot with the 3.5 um unit (bank bench on the extraction, signoff sim). The unit MIM was then cut to 3.4 um to win back the top-end margin (see the note on the top of the band with the tank drawn). A smaller unit on the same 12 um switch raises the Q, because the switch's on resistance is in series with less capacitance, and the bench reads 138.3 at tt, 79.9 at ss_hot, 118.8 at ss_cold and 247.4 at ff_cold in the clean-clone run of 30803d1. The row still misses 150 at ss_hot, and a unit small enough to reach it would lose the bottom of the band.
