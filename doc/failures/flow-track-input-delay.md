# Flow run stopped on an unconstrained track input

The flow bench at tt routed the band search with the new track input, with no DRC violation and positive slack at both corners (worst 0.106 ns, hold at the fast corner), but the bench failed. The constraint check reported `There is 1 input port missing set_input_delay`, naming track.

## Cause

The SDC listed the reference-domain inputs by name, and track was not added to the list when the port was. The flow bench treats any line of the constraint check as a failure, because an unconstrained input is an untimed path.

## Fix

track is listed with rst_n, start, window_log2 and target, 4 ns after the reference edge. It is read in the reference domain like start, so the same delay applies. With this change the flow bench at tt routed with 0 violations, a worst setup slack of 1.366 ns at the slow corner and a worst hold slack of 0.106 ns at the fast corner, both with the 5 % derate (flow bench at tt on 6234c58).
