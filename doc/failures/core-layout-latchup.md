# Core layout: tail fingers too far from the tap

The first drawn core kept the schematic's finger widths, so the tail mirror's fixed leg (61 um, nf = 4) had 15.25 um fingers and the coupling tail (32 um, nf = 2) had 16 um fingers. Magic's full rules flagged 26 places where N-diffusion lay more than 15 um from a P-tap (LU.2), all at the far end of those fingers from the row's tap strip.

The script now splits any finger wider than 12 um into more fingers of the same total width (the fixed leg is drawn as 6 fingers of 10.165 um, the coupling tail as 4 of 8 um). LVS merges parallel fingers, so the match is unchanged, and DRC is clean. The schematic's ad, as, pd and ps still describe its own finger count, so the junction areas of these two devices differ a little from the drawing.
