#!/usr/bin/env tclsh
# Datasheet plots from a sign-off run of signoff/lisdra.toml, drawn by gnuplot into doc/.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_blocks.tcl]
source [file join $root scripts sndr.tcl]
source [file join $root scripts weighted_mean.tcl]
set run [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff lisdra]}]]
set label [expr {[llength $argv] > 1 ? [lindex $argv 1] : $run}]
set work [file join $root build plots]
file mkdir $work
set model_folder [file join $run spec model typical]

proc gnuplot {script} {
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel $script
    close $channel
}

# MODEL SPECTRUM
# Bin powers are scaled so that a full-scale sine's Hann main lobe sums to 0 dB.
set samples 65536
set power [::lisdra::power_spectrum [::lisdra::read_bitstream [file join $model_folder tone.txt] $samples]]
set full_scale [expr {1.5 * pow($samples / 4.0, 2)}]
set data [file join $work spectrum.dat]
set channel [open $data w]
for {set k 1} {$k <= $samples / 2} {incr k} {
    puts $channel "[expr {$k * 128e3 / $samples}] [expr {10 * log10(max([lindex $power $k], 1e-30) / $full_scale)}]"
}
close $channel
set sndr [::lisdra::sndr_db [::lisdra::read_bitstream [file join $model_folder tone.txt] $samples] 79 256]
gnuplot [subst {
set terminal pngcairo size 800,450 font ",10"
set output "[file join $root doc model_spectrum.png]"
set logscale x
set xrange \[2:64000\]
set yrange \[-170:0\]
set xlabel "frequency (Hz)"
set ylabel "power per bin (dB of full scale)"
set grid
set arrow from 500,-170 to 500,0 nohead dashtype 2
set label "500 Hz band edge" at 560,-20
set title "Model at typical, -2 dBFS at 154 Hz, 2^{16} samples, Hann window: SNDR [format %.1f $sndr] dB\\n($label)"
plot "$data" using 1:2 with lines notitle
}]

# DC ERROR
# The model at typical with the run's parameters, over the input range, on the dc bench's
# window (150 cycles, mean from cycle 20), beside the transistor figures of the same run.
set channel [open [file join $model_folder command.log] r]
set plusargs {}
foreach line [split [read $channel] \n] {
    if {[regexp {^model_(gain1|leak1|error1|gain2|leak2|offset|noise) = (\S+)$} $line -> name value]} {
        lappend plusargs $name=$value
    }
}
close $channel
if {[llength $plusargs] != 7} {
    error "the model run at typical printed [llength $plusargs] of its 7 parameters"
}
set data [file join $work dc_model.dat]
set channel [open $data w]
for {set step -18} {$step <= 18} {incr step} {
    set input [expr {$step / 20.0}]
    set bits [::lisdra::run_model $work dc [concat samples=150 settle=0 dc=$input seed=7 $plusargs]]
    set stream [open $bits r]
    set mean [::lisdra::tri_mean [split [string map {\n {}} [read $stream]] {}] 20]
    close $stream
    puts $channel "$input [expr {100 * abs($mean - $input)}]"
}
close $channel

set data_transistor [file join $work dc_transistor.dat]
set channel [open [file join $run spec values.csv] r]
set output [open $data_transistor w]
foreach line [split [read $channel] \n] {
    lassign [split $line ,] row where value
    switch -glob -- "$row $where" {
        "dc_accuracy *" { puts $output "0.5 $value $where" }
        "dc_negative typical" { puts $output "-0.75 $value $where" }
    }
}
close $output
close $channel
gnuplot [subst {
set terminal pngcairo size 800,450 font ",10"
set output "[file join $root doc dc_error.png]"
set xrange \[-1:1\]
set yrange \[0:2.5\]
set xlabel "DC input (fraction of full scale)"
set ylabel "weighted-mean error (% of full scale)"
set grid
set arrow from -1,2 to 1,2 nohead dashtype 2
set label "limit 2%" at -0.95,2.1
set title "Triangular-weighted mean of 128 cycles after wake-up\\n($label)"
plot "$data" using 1:2 with linespoints title "model, typical", \\
     "$data_transistor" using 1:2:3 with labels point pt 7 offset 0,0.8 title "transistors, drawn INT1"
}]
