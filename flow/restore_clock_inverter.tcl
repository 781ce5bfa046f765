set_dont_touch [get_cells u_clock_inv]
