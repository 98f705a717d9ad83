# Loop gain at ss_hot, code 255: wider bank switches

At code 255 the bank's loss is a large part of the tank's, and a wider switch raises its Q. With the trim legs of 3, 6, 12 and 24 units, 16 um of bank switch a unit instead of 12 gave a loop gain of 1.91 at code 255 at ss_hot in the core bench (signoff sim, core extracted, rest of the macro as schematic), still short of 2, and 2.03 at code 0.

The wider switch adds its off-state capacitance to C(0). The same bench put the small-signal resonance at code 0 at ss_hot at 1.854 GHz, against 1.993 GHz with 12 um, below the 1.90 GHz of the top of the band. The switch stayed at 12 um a unit.
