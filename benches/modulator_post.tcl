#!/usr/bin/env tclsh
# Figures of a conversion run from run.txt and wave.txt in $SIGNOFF_DIR (or the folder given).
set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {weighted_mean.tcl wakeup.tcl waveform.tcl} {
    source [file join $root scripts $script]
}

set mode [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : $env(SIGNOFF_DIR)}]
array set run [::lisdra::read_figures [file join $folder run.txt] \
    {tclk ten cycles vin_fs window_start vddh vdd}]
set cycles [expr {int($run(cycles))}]
set first_edge [expr {$run(ten) + $run(tclk) / 2}]

lassign [::lisdra::read_wrdata [file join $folder wave.txt] 9] times columns
lassign $columns dout vboost x1p x1n x2p x2n vinv vdda isup
set edges [::lisdra::edge_times $first_edge $run(tclk) $cycles]

# PER CYCLE
set boost_samples [::lisdra::sample_at $times $vboost $edges]
array set samples {}
foreach name {x1p x1n x2p x2n vinv vdda} {
    set samples($name) [::lisdra::sample_at $times [set $name] $edges]
}
set cm_errors {}
foreach a $samples(x1p) b $samples(x1n) c $samples(x2p) d $samples(x2n) bias $samples(vinv) {
    lappend cm_errors [list [expr {($a + $b) / 2 - $bias}] [expr {($c + $d) / 2 - $bias}]]
}
puts "vboost_final = [format %.4f [lindex $boost_samples end]]"
puts "vdda_final = [format %.4f [lindex $samples(vdda) end]]"
puts "vinv_final = [format %.4f [lindex $samples(vinv) end]]"
puts "int1_cm_mv = [format %.2f [expr {1000 * [lindex $cm_errors end 0]}]]"
puts "int2_cm_mv = [format %.2f [expr {1000 * [lindex $cm_errors end 1]}]]"

switch -exact -- $mode {
    wakeup {
        set cycle 0
        foreach value $boost_samples {
            puts "vboost_cycle_[incr cycle] = [format %.4f $value]"
        }
        # the booster alone, so that a run whose common modes never settle still shows it
        set no_errors [lrepeat [llength $boost_samples] {0.0 0.0}]
        set boost_cycles [::lisdra::wakeup_cycles $boost_samples $no_errors]
        puts "vboost_cycles = $boost_cycles"
        # the common-mode loops' shrink a cycle once the booster has settled, for the plan's
        # budget of 2x a cycle; a run whose errors are all under the floor by then has none
        foreach name {int1 int2} column {0 1} {
            set errors {}
            foreach pair $cm_errors { lappend errors [lindex $pair $column] }
            if {[catch {::lisdra::cm_shrink $errors $boost_cycles} shrink]} {
                puts stderr "${name}_cm_shrink not measured: $shrink"
            } else {
                puts "${name}_cm_shrink = [format %.3f $shrink]"
            }
        }
        set wake [::lisdra::wakeup_cycles $boost_samples $cm_errors]
        # the same count with the samples taken half a cycle earlier
        set early [::lisdra::sample_at $times $vboost \
            [::lisdra::edge_times [expr {$first_edge - $run(tclk) / 2}] $run(tclk) $cycles]]
        puts "wakeup_half_cycle_shift = [::lisdra::wakeup_cycles $early $cm_errors]"
        puts "cycles = $wake"
    }
    dc {
        set start [expr {int($run(window_start))}]
        set bits [::lisdra::to_bits [::lisdra::sample_at $times $dout $edges] $run(vddh)]
        set mean [::lisdra::tri_mean $bits $start]
        set peaks {0 0}
        foreach a [lrange $samples(x1p) $start end] b [lrange $samples(x1n) $start end] \
                c [lrange $samples(x2p) $start end] d [lrange $samples(x2n) $start end] {
            lset peaks 0 [expr {max([lindex $peaks 0], abs($a - $b) / 2)}]
            lset peaks 1 [expr {max([lindex $peaks 1], abs($c - $d) / 2)}]
        }
        set window_from [lindex $edges $start]
        set supply_na [expr {-1e9 * [::lisdra::mean_between $times $isup $window_from [lindex $edges end]]}]
        puts "int1_peak_mv = [format %.1f [expr {1000 * [lindex $peaks 0]}]]"
        puts "int2_peak_mv = [format %.1f [expr {1000 * [lindex $peaks 1]}]]"
        puts "vdd_current_na = [format %.1f $supply_na]"
        puts "weighted_mean = [format %.5f $mean]"
        puts "error_pct = [format %.4f [expr {100.0 * abs($mean - $run(vin_fs))}]]"
    }
    default {
        error "mode must be wakeup or dc, got '$mode'"
    }
}
