#!/usr/bin/env tclsh
# SNDR of the real-number model with this corner's block figures.
source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]
source [file join $::lisdra::root scripts sndr.tcl]
set folder $env(SIGNOFF_DIR)

# TONE
# -2 dBFS at bin 79 of 2^16 samples (154 Hz), so the second and third harmonics fall in band
set samples 65536
set tone_bin 79
set band_bins [expr {$samples / 256}]
set tone [list samples=$samples tone_bin=$tone_bin amplitude=[expr {pow(10, -2 / 20.0)}] seed=7]

if {[catch {
    set figures [::lisdra::block_figures $folder]
    set model [::lisdra::model_figures $figures]
    set plusargs [::lisdra::model_plusargs $model $::lisdra::int2_ratio $::lisdra::a2_window_us]

    set bits [::lisdra::run_model $folder tone [concat $tone $plusargs]]
    set sndr [::lisdra::sndr_db [::lisdra::read_bitstream $bits $samples] $tone_bin $band_bins]

    # the loop with the comparator's 3-sigma offset budget of 15 mV applied instead
    set shifted [lmap argument $plusargs {regsub {^offset=.*} $argument offset=0.015}]
    set bits [::lisdra::run_model $folder tone_offset [concat $tone $shifted]]
    set sndr_offset [::lisdra::sndr_db [::lisdra::read_bitstream $bits $samples] $tone_bin $band_bins]

    set ideal [::lisdra::run_model $folder tone_ideal $tone]
    set sndr_ideal [::lisdra::sndr_db [::lisdra::read_bitstream $ideal $samples] $tone_bin $band_bins]

    # FIGURES
    dict for {name value} $model {
        puts "$name = $value"
    }
    foreach argument $plusargs {
        lassign [split $argument =] name value
        puts "model_$name = $value"
    }
    puts "int1_settling_fitted = [dict exists $model tau_a2_us]"
    foreach name {aeff_db a2_gain_db} {
        puts "$name = [dict get $figures int1 $name]"
    }
    puts "sndr_ideal_db = [format %.2f $sndr_ideal]"
    puts "sndr_offset_db = [format %.2f $sndr_offset]"
    puts "sndr_db = [format %.2f $sndr]"
} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}
