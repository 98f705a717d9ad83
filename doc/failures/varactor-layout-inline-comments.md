# Varactor layout: end-of-line comments read as nodes

The first run of `layout/varactor.py` stopped with a KeyError on vpa. The netlist reader shared with the core layout splits an instance line on spaces and takes its last word without "=" as the model, so `xcpa p vpa sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 ; 0.33 pF, ...` became a device of model "width" whose nodes included the comment. The core's netlist has no such comments, so the core script never met it.

The varactor script now hands the reader the netlist with everything after a ";" removed, and the comments beside the devices stay. The bank netlist written by `scripts/bank_netlist.py` carries the same kind of comments, so a script that reads it through the same reader needs the same step.
