#!/usr/bin/env tclsh
# Whole modulator at +1/2 of full scale, from the corner's header and netlist.
set root [file dirname [file dirname [file normalize [info script]]]]
set folder $env(SIGNOFF_DIR)
set deck [file join $folder dc.sp]

# DECK
set channel [open [file join $root benches dc.sp] r]
set template [read $channel]
close $channel
set lines [split [string map [list {$ROOT} $root] $template] \n]
set channel [open $deck w]
puts $channel [lindex $lines 0]
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel [join [lrange $lines 1 end] \n]
close $channel

# SIMULATION
set start [clock milliseconds]
set log [file join $folder dc.log]
cd $folder
if {[catch {exec ngspice -b $deck >& $log} message]} {
    puts stderr "ngspice failed: $message"
    exit 1
}
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp -line {^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error} $text]} {
    puts stderr "ngspice reported an error, see $log"
    exit 1
}
foreach line [split $text \n] {
    if {[regexp {^(trim_\w+) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
    }
}
# ngspice adds up the analysis time of every run, so the conversion is the last difference.
set spent [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
if {[llength $spent] < 4} {
    puts stderr "no analysis time before and after the conversion in the log"
    exit 1
}
set cpu [expr {[lindex $spent end] - [lindex $spent end-2]}]
if {![regexp -line {^\.param .*\mcycles=(\d+)} $template -> cycles]} {
    puts stderr "the deck sets no cycles"
    exit 1
}
puts "cpu_s_per_cycle = [format %.2f [expr {$cpu / ($cycles + 1.0)}]]"
puts "wall_s = [expr {([clock milliseconds] - $start) / 1000}]"

# FIGURES
if {[catch {exec tclsh [file join $root benches modulator_post.tcl] dc $folder} figures]} {
    puts stderr "post-processing failed: $figures"
    exit 1
}
puts $figures
