# $isunknown in Icarus 13

The first run of the band-search testbench reported an unknown output at every reference edge, although every output read 0 or 1. In Icarus 13, `if ($isunknown(v))` and `$isunknown(v) == 1'b1` are both taken as true for a fully known vector, while printing `$isunknown(v)` gives 0.

We replaced the call with an XOR reduction compared by identity, `(^v) === 1'bx`, which is true for any X or Z bit. The reset cases and the output monitor use this function, and a copy of the RTL without the code reset is caught by it.
