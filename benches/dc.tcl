#!/usr/bin/env tclsh
# Whole modulator at +1/2 of full scale, from the corner's header and netlist, and the
# real-number model on the same input and window.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_blocks.tcl]
source [file join $root scripts weighted_mean.tcl]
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
# The model's block decks run beside the conversion, each in a folder of its own.
set start [clock milliseconds]
set log [file join $folder dc.log]
set status [file join $folder dc.status]
exec sh -c "cd [list $folder] && ngspice -b dc.sp > dc.log 2>&1; echo \$? > dc.status" &
set blocks_failed [catch {::lisdra::block_figures [file join $folder model]} block_figures]
while {![file exists $status]} {
    after 2000
}
set channel [open $status r]
set code [string trim [read $channel]]
close $channel
if {$code ne "0"} {
    puts stderr "ngspice failed with exit $code, see $log"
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

# MODEL
# Same input, cycle count and window as the conversion, from discharged integrators.
if {$blocks_failed} {
    puts stderr "model block simulations failed: $block_figures"
    exit 1
}
if {![regexp -line {^weighted_mean = (\S+)$} $figures -> mean]
        || ![regexp -line {^\.param .*\mvin_fs=(\S+)} $template -> vin_fs]
        || ![regexp -line {^\.param .*\mwindow_start=(\d+)} $template -> window_start]} {
    puts stderr "no weighted mean, input or window for the model"
    exit 1
}
if {[catch {
    set model [::lisdra::model_figures $block_figures]
    set plusargs [::lisdra::model_plusargs $model $::lisdra::int2_ratio $::lisdra::a2_window_us]
    set bits [::lisdra::run_model [file join $folder model] dc \
        [concat samples=$cycles settle=0 dc=$vin_fs seed=7 $plusargs]]
    set channel [open $bits r]
    set model_bits [split [string map {\n {}} [read $channel]] {}]
    close $channel
    set model_mean [::lisdra::tri_mean $model_bits $window_start]
} message]} {
    puts stderr "model run failed: $message"
    exit 1
}
puts "model_weighted_mean = [format %.5f $model_mean]"
puts "model_error_pct = [format %.4f [expr {100.0 * abs($model_mean - $vin_fs)}]]"
puts "agreement_pct = [format %.4f [expr {100.0 * abs($model_mean - $mean)}]]"
