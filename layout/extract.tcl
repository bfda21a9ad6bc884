# Magic: build/layout/int1.gds to a flat netlist with parallel fingers merged, for the
# whole-modulator benches. Junction areas are shared among the devices on a node (-d), because
# a merged device's multiplier would otherwise also multiply the area that Magic lumps on it.
crashbackups stop
drc off
cd build/layout
gds read int1.gds
load int1
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -d -o int1.spice
quit -noprompt
