# fantail_ota: extracted netlist for simulation, capacitance only
#
# Parallel fingers of one device are merged into one instance with M, which simulates the same
# as the separate fingers and keeps the whole-circuit transients near the schematic's speed.
crashbackups stop
drc off
gds read build/layout/fantail_ota.gds
load fantail_ota
select top cell
expand
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o fantail_ota_extracted.spice
quit -noprompt
