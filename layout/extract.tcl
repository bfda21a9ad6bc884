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

set channel [open int1.spice r]
set lines [split [read $channel] \n]
close $channel

# SORTED AND ROUNDED CAPACITORS
# Magic writes the parasitic capacitors in a different order from run to run, and one value of
# 35.27566f came out as 35.27567f in another build of the same commit. Either moved the solver's
# steps enough to stop a transient in one build and not in the next, so the capacitors are
# sorted and kept to four significant digits.
set devices {}
set capacitors {}
foreach line $lines {
    if {[regexp {^C\d+ (\S+) (\S+) (\S+)$} $line -> first second value]} {
        if {[regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $value -> number unit]} {
            set value [format %.4g $number]$unit
        }
        lappend capacitors "[join [lsort [list $first $second]]] $value"
    } else {
        lappend devices $line
    }
}
set index 0
set sorted {}
foreach body [lsort $capacitors] {
    lappend sorted "C$index $body"
    incr index
}
set end [lsearch -exact $devices .ends]
set lines [concat [lrange $devices 0 [expr {$end - 1}]] $sorted [lrange $devices $end end]]

# MULTIPLIERS TO FINGERS
# A device with M=n shares one mismatch draw among its n copies, where one device of n fingers
# gets the draw of its whole area. Each merged device is written as n fingers, with its width
# and junctions summed, as the schematic has it.
set channel [open int1.spice w]
foreach line $lines {
    if {[regexp {^(X\S+ .* sg13_lv_[np]mos )(.*) M=(\d+)$} $line -> head values count]} {
        set scaled {}
        foreach pair $values {
            lassign [split $pair =] key value
            if {$key in {w ad as pd ps} && [regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $value -> number unit]} {
                set value [expr {$number * $count}]$unit
            }
            lappend scaled $key=$value
        }
        set line "$head[join $scaled] ng=$count"
    }
    puts $channel $line
}
close $channel
quit -noprompt
