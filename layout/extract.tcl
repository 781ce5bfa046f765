# fantail_ota: extracted netlist for simulation, capacitance only
#
# Every finger is written out here, and merge_fingers.py then joins parallel fingers into one
# instance with M, which keeps the whole-circuit transients near the schematic's speed. Magic's
# own merge is not used: it keeps the first finger's junction areas, which can be a whole node's,
# and M then multiplies them.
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
ext2spice merge none
ext2spice -o fantail_ota_fingers.spice
quit -noprompt
