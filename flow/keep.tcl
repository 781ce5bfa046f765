# Keep the phase generator as instantiated: its cells and every net between them.
# clk stays free for the clock tree of the hold counter.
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
