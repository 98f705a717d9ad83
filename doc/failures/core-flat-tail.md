# Flat tail: code 0 near the top of the window while code 255 lacked loop gain

With the 4.5 nH tank, a tail of one fixed part and the trim gave far too much swing at about 1.5 mA a section (1.46 V at code 0 and 1.08 V at code 255, tt, trim 8). The coupling pair's current adds nearly in phase with the pair's, so the swing is about 15% above (4/pi) I Rp for the tail alone. Cut to about 0.9 mA a section, the tail gave 1.160 V at code 0 and 0.668 V at code 255, a ratio of 1.74, so code 0 sat above the window while code 255 was gm-limited. The loop gain at code 255 was 2.0 at tt and 1.6 at ss_hot. Wider pairs did not mend it, because the loop gain at a given swing rests on gm/ID alone: doubling both pairs (404 fF on the tank against 218 fF) raised the ss_hot figure only from 1.57 to 1.82.

Rp at code 255 is about 0.6 of Rp at code 0, so the current now rises toward code 255. Two mirror legs, switched by code6 and code7 like the trim's legs, add 16 and 32 units to the 58 units of the tail at trim 8. The coupling tail gets legs in the same ratio, so the coupling current stays 0.35 of the tail at every code. This adds code6 and code7 to the ports of qlc_core, qlc_core_section and qlc_coupling.

These runs used a bank of 27 fF units with 12 um switches and no fixed capacitor. At tt, trim 8, the amplitudes are now 0.775 V at code 0 and 0.885 V at code 255, and 0.683 V and 0.674 V at ss_hot. The loop gain at ss_hot is 2.09 at code 0 and 1.86 at code 255.
