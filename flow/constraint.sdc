current_design band_search

# CLOCKS
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
# 150 MHz is div16 of 2.4 GHz, above the macro's fastest corner (2.22 GHz at code 0)
create_clock -name clk_div -period 6.667 [get_ports clk_div]
set_clock_uncertainty 0.1 [all_clocks]

# The two clocks have no phase relation. Every crossing goes through a two-flop
# synchroniser or is read only after a returned toggle, so no path between them is timed.
set_clock_groups -asynchronous -group {clk_ref} -group {clk_div}

# PORTS
set reference_inputs [get_ports {rst_n start track window_log2[*] target[*]}]
set_input_delay 4.0 -clock clk_ref $reference_inputs
set_input_transition 0.2 [all_inputs]
set_output_delay 4.0 -clock clk_ref [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
