# The tree builder moves every load of clk onto its buffers, the generator's input
# inverter too, and stops with ODB-0370 on a don't-touch cell. Release the inverter
# for the tree alone; restore_clock_inverter.tcl keeps it again after.
unset_dont_touch [get_cells u_clock_inv]
