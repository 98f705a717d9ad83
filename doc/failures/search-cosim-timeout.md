# Band search on transistors times out on its first window

The search_tran bench at tt made both of its decisions correctly in the first cut. In the clean-clone run of a4f942b, on the revised tank and the extracted core, the RTL in d_cosim raised error near reference cycle 45 and made no decision. The trial codes' settled frequencies were 1.4995, 1.7242 and 1.3451 GHz (codes 128, 64 and 192), so the first decision, with an expected count of 59.98 against a target of 66, was far from the counter's resolution.

A rerun of the same deck with div16 saved showed div16 toggling at 94 MHz from 120 ns on, and a VCD of the XSPICE nodes showed d_clk_div reaching the RTL near 100 MHz. The same deck at a 5 ps step neither decided nor timed out within 68 reference cycles. So the divided clock arrives, but the window-done toggles do not come back as the RTL expects, and the two steps give two different wrong behaviours. The cause is not found yet, and row search_transistor is pending with this record. The next runs will dump the RTL's own gate, counters and toggles from Icarus inside the co-simulation.
