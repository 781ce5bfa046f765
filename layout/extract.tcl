# fantail_ota: extracted netlist for simulation, capacitance only
#
# The drawn cell is flattened before extraction. Extracted cell by cell and flattened afterwards by
# ext2spice, the diffusion shared across a subcell's edge was counted on both sides of it.
# Every finger is written out here, and merge_fingers.py then joins parallel fingers into one
# device and sums their junction areas.
crashbackups stop
drc off
gds read build/layout/fantail_ota.gds
load fantail_ota
cellname rename fantail_ota fantail_ota_drawn
flatten fantail_ota
load fantail_ota
select top cell
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o fantail_ota_fingers.spice
quit -noprompt
