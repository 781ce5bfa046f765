current_design fantail_clkgen

create_clock -name clk -period 100 [get_ports clk]

# The phases leave for the analog switches and clock no register here. Cut clk at
# the generator's input inverter, or the tree builder walks through the generator
# and stops on its don't-touch cells (ODB-0370). set_sense -stop_propagation is
# not honoured by the tree builder's clock network.
set_disable_timing -from A -to Y [get_cells u_clock_inv]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
