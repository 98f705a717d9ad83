# Band search on transistors times out on its first window

The search_tran bench at tt made both of its decisions correctly in the first cut. In the clean-clone run of a4f942b, on the revised tank and the extracted core, the RTL in d_cosim raised error near reference cycle 45 and made no decision. The trial codes' settled frequencies were 1.4995, 1.7242 and 1.3451 GHz (codes 128, 64 and 192), so the first decision, with an expected count of 59.98 against a target of 66, was far from the counter's resolution.

A rerun of the same deck with div16 saved showed div16 toggling at 94 MHz from 120 ns on, and a VCD of the XSPICE nodes showed d_clk_div reaching the RTL near 100 MHz. The same deck at a 5 ps step neither decided nor timed out within 68 reference cycles.

## Cause

A VCD dumped from Icarus inside the co-simulation showed every register of the falling-edge counter unknown for the whole run, so `arrived` was unknown and the collection could only time out. The bench held rst_n low from time 0. Icarus receives that level before its processes wait on `negedge rst_n`, so no reset edge is seen, and each flop is cleared only at a clock edge of its own while rst_n is still low. On the revised macro div16 rises at 1 ns and stays high until 40.5 ns, after reset is released at 40 ns, so the falling-edge flops never see a clock edge in reset. In the first cut div16 toggled during reset, which hid the fault. A pulse source that holds div16 high through reset reproduces the time-out in a small deck.

Silicon clears these flops asynchronously, so the RTL is not at fault. The bench was.

## Fix

The bench now asserts reset with a falling edge at 2 ns and releases it at 40 ns. The small deck tests/cases/cosim_reset_held_div.sp, run by `make test`, holds div16 high through reset with the same reset edge and checks that the first decision is made at 965 ns with no error. With reset held low from time 0 the same deck times out.
