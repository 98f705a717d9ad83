# DAC block row refused on the shared bench

The block row in `signoff/qlc_vdac.toml` was first judged on `benches/vdac.sp`, the DAC bench of the whole macro. That deck biases both tanks' varactors through qlc_bias. In a configuration of kind analog those two cells have no layout, and the row failed with "qlc_bias, qlc_varactor has no layout yet; met on the schematic", also with `cell = "qlc_vdac"` on the row.

The row now runs on `benches/vdac_block.sp`, a DC deck of the DAC alone with the harness's 10 kohm on the vtune pin. The varactor gates draw no DC current, so the transfer needs no load. It gives the same DNL as the full bench at tt (-0.048 LSB) and runs the three corners in 16 s.
