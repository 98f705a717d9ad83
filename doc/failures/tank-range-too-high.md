# Tank range sat above the band

With the bank's off-state near 0.96 pF and the core, buffers, varactor and wires adding about 0.34 pF, C(0) was only 1.30 pF differential. The first whole-macro frequency run at tt gave 2.79 GHz at code 0 and 1.41 GHz at code 255, which misses the 1.40 GHz limit.

A fixed 1.1 pF MIM across each tank, placed in the bank, brings C(0) to the plan's 2.41 pF. The next run at tt gave 2.045 GHz at code 0 and 1.272 GHz at code 255, the plan's targets.
