# cap_array: capacitance-only extraction, flat and with parallel devices merged
set out [expr {[info exists env(EXTRACT_OUT)] ? $env(EXTRACT_OUT) : "build/extracted"}]
file mkdir $out
gds read build/layout/cap_array.gds
load cap_array
select top cell
cd $out
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice scale off
ext2spice subcircuit top on
ext2spice merge none
ext2spice -o cap_array_flat.spice
ext2spice merge conservative
ext2spice -o cap_array_merged.spice
quit -noprompt
