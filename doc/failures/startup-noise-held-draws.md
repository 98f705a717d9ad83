# Start-up time that moved with the time step

The start-up bench starts the tanks from seeded noise currents sized from a .noise run. With the noise held for 50 ps in each draw (trrandom) the start-up time from noise at tt read 115.5 ns at a 10 ps largest step and 146.4 ns at 20 ps, while the start from the reversed kick read 127.4 and 127.5 ns. A held draw jumps at each boundary, and a step that straddles a jump sees another waveform at another step size, so each step size ran its own noise record. The start from noise rests on the log of the noise's size when the bias comes up, so a different record moves it by tens of ns.

The noise is now a PWL through seeded Gaussian samples 50 ps apart, with sigma scaled by the sinc squared of the spacing at 1.65 GHz. Straight segments are followed alike at any step up to the spacing, and the start-up bench at tt read 111.87 ns at 10 ps and 111.95 ns at 20 ps (signoff sim).
