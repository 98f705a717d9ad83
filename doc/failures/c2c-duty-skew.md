# Converter duty cycle skewed by its inverters

The first converter had a 1 um / 2 um first inverter and a 2 um / 4 um second inverter. At tt with 2.2 GHz in, the output duty cycle was 0.59 (0.55 at 1.3 GHz). The mirror-loaded pair swings its output from about 0.33 V to 1.79 V, so the middle of its swing is near 1.06 V. The first inverter tripped well below that, which stretched the high time.

We moved the first inverter to 0.84 um / 4 um, which put its trip point close to the middle of the swing and gave 0.50 at tt. At ss_cold the duty cycle was then 0.44, and most of that came from the second inverter. Its weak pfet rose slowly into the divider's clock gates. Widening that pfet to 6 um brought ss_cold to 0.47. Across the four corners the duty cycle at 2.2 GHz now spans 0.47 to 0.55. The spread remains because the pair's low level follows the tail node while the inverter trip point follows the supply.
