# Bank layout: one merged switch a bit moved the 127 to 128 step by 0.25 LSB

Magic extracts each 4 um switch finger as its own MOSFET, 765 of them in one bank. On that netlist a whole-macro freq run at tt was still going after 13 minutes, against under 3 minutes with the core alone extracted, so the fingers have to be merged as they are for the core.

`scripts/merge_fingers.py` joins all fingers of a bit into one device, so bit 7 became one nfet of 1536 um with 384 fingers. With the same layout, the bank bench at tt gave 1.036 and 1.247 LSB for the 63 to 64 and 127 to 128 steps on that netlist, against 1.006 and 0.997 finger by finger. Bit 7's off capacitance was 2.6 fF lower and bit 6's 0.3 fF lower, and the carry step is that sensitive. The model does not treat one device of several hundred fingers like the same fingers apart.

`make extract` now splits each merged device again into devices of 24 fingers (`scripts/merge_fingers.py --fingers 24`), the 96 um switch of the schematic. That netlist gives 1.007 and 0.998 LSB, and the bank bench runs in 8 s.

Since then the equal 24-finger devices of a bit are one instance with m and mult (16 for bit 7), which ngspice evaluates once. The bank_large bench at tt gave the same 1.0016 LSB for the 127 to 128 step with it (doc/failures/ci-time-80-minutes.md).
