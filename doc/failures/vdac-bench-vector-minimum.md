# DAC bench took min and max of a vector

The first run of the DAC bench at tt printed the LSB, the end levels, the switch resistance and the settling, and no DNL, INL or supply current. ngspice stopped on `min(dnl)`, `max(dnl)`, `max(abs(inl))` and `max(supply)` with "no such function", because min and max in the control language of this ngspice take two arguments and do not reduce a vector. The mismatch run of the same deck failed all 30 samples in the same way.

The bench now uses vecmin and vecmax for the figures over the 256 levels, and compares the two settling errors with an if rather than max. The next run at tt gave a worst DNL of -0.048 LSB and an INL of 0.14 LSB.
