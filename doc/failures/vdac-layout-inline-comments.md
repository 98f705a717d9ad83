# DAC layout: a sizing note read as the model

`read_netlist` in `layout/core.py` takes the last word without "=" on a device's line as its model. Five lines of the DAC's netlist end in a sizing note after a semicolon (xswn, xswp, xru7_0, xdnt, xcf), so xru7_0 was read with the model "sigma" and xcf with "pF". xru7_0 was placed in the switch row, and the array held 27 units instead of 28.

`layout/vdac.py` now cuts every line at its semicolon before the netlist is read. The core's netlist has no such notes, so its reader is unchanged.
