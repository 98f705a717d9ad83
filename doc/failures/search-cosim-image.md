# d_cosim run with no Verilog image

When ngspice was started from a directory other than the project root, the d_cosim deck ran to the end with exit status 0. The path in `sim_args` (`build/rtl/band_search.vvp`) is resolved from the working directory of ngspice, the Icarus shim printed only "Unable to open input file", and every output of the search stayed low.

The deck therefore measures the rise of `busy` and `done`, and the pytest fails when either figure is missing. A deck that uses the RTL must check at least that `busy` rose, and give a path that holds from the directory where ngspice runs.

In the first version of the deck, `start` also rose at 105 ns, on a reference edge. We moved it to 112 ns, half a cycle away, so that the sampling edge is defined.
