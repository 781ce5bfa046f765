# Keep the phase generator exactly as drawn in the RTL: its delay cells, the
# cross-coupled NOR gates and the phase buffers, and the nets between them.
# clk stays free so that the clock tree can drive the registers.
set generator [get_cells u_*]
if { [llength $generator] == 0 } {
  error "no phase generator cells (u_*) in the netlist"
}
set_dont_touch $generator

foreach net [get_nets -of_objects [get_pins -of_objects $generator]] {
  if { [get_full_name $net] ne "clk" } {
    set_dont_touch $net
  }
}
puts "don't-touch: [llength $generator] cells"
