# DAC ladder loaded the vtune pin with fll low

The first cut returned the 2R termination of the lower R-2R ladder straight to vss. With fll low the leg drivers are off, but vtune_int still reached vss through the three series resistors of the lower ladder and the termination, 5R or 640 kohm. As a divider with the harness's 10 kohm this puts vtune_int about 1.5% below the vtune pin (26 mV at 1.7 V) and draws up to 2.8 uA from the pin. The bench's off-current row did not see it, because that current comes from the pin and not from the DAC's supply.

The termination now returns through its own nfet (2 um, the resistance of a lower leg's two series pull-down devices), gated by fll, so the whole ladder floats with fll low. The DAC bench at tt after the change: worst DNL -0.048 LSB, 0.004 uA with fll low, and a mode switch of 0.39 kohm.
