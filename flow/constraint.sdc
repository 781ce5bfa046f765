current_design fantail_clkgen

create_clock -name clk -period 100 [get_ports clk]
set_input_transition 0.1 [get_ports {clk rst_n}]

# The phases leave for the analog switches and clock no register here. Cut clk at
# the generator's input inverter, or the tree builder walks through the generator
# and stops on its don't-touch cells (ODB-0370). The tree builder does not honour
# set_sense -stop_propagation.
set_disable_timing -from A -to Y [get_cells u_clock_inv]

# rst_n is released asynchronously. A release inside the flops' recovery window
# delays ready by one period and never corrupts the count, so it is not timed.
set_false_path -from [get_ports rst_n]

# gate loads of the sampler and CMFB inverters
set_load 0.12 [get_ports p1]
set_load 0.15 [get_ports p2]
set_load 0.015 [get_ports p1r]
set_load 0.005 [get_ports {p1e init}]
# ready leaves the T/H, 10 fF stands for its receiver
set_load 0.01 [get_ports ready]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
