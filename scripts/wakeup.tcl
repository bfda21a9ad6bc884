# Wake-up count from per-cycle samples of the booster and the integrators' common mode.
namespace eval ::lisdra {}
source [file join [file dirname [file normalize [info script]]] number.tcl]

# The wake-up ends at the first cycle from which every later VBOOST sample stays within
# band_pct of the mean of the last settle_count samples, and every later common-mode
# error stays within cm_band volts. Cycle numbers count from 1 (the first rising edge
# after enable). A run that never settles, or samples that are not numbers, fail.
proc ::lisdra::wakeup_cycles {vboost cm_errors {band_pct 5.0} {cm_band 0.020} {settle_count 8}} {
    set count [llength $vboost]
    if {$count < 2 * $settle_count} {
        error "need at least [expr {2 * $settle_count}] booster samples, got $count"
    }
    if {[llength $cm_errors] != $count} {
        error "common-mode samples ([llength $cm_errors]) and booster samples ($count) differ in count"
    }
    foreach value [concat $vboost {*}$cm_errors] {
        if {![is_number $value]} {
            error "sample '$value' is not a number"
        }
    }
    set final 0.0
    foreach value [lrange $vboost end-[expr {$settle_count - 1}] end] {
        set final [expr {$final + $value}]
    }
    set final [expr {$final / $settle_count}]
    if {$final <= 0} {
        error "booster final value $final is not positive"
    }

    # walk back from the end to the last cycle outside either band
    set first_good $count
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set boost_ok [expr {abs([lindex $vboost $k] - $final) <= $final * $band_pct / 100.0}]
        set cm_ok 1
        foreach error [lindex $cm_errors $k] {
            if {abs($error) > $cm_band} { set cm_ok 0 }
        }
        if {!($boost_ok && $cm_ok)} { break }
        set first_good $k
    }
    if {$first_good > $count - $settle_count} {
        error "not settled: only [expr {$count - $first_good}] settled cycles at the end"
    }
    return [expr {$first_good + 1}]
}

# Common-mode shrink a cycle: the mean ratio |e(k+1)| / |e(k)| (geometric) from the largest error
# at or after cycle first (counted from 1) to the first later cycle whose error is under floor
# volts, or to the last cycle if none is. Below the floor the error is the loop's residue, not
# its decay. A largest error under the floor, or at the last cycle, leaves nothing to measure
# and fails, as do samples that are not numbers.
proc ::lisdra::cm_shrink {errors first {floor 0.002}} {
    foreach value $errors {
        if {![is_number $value]} {
            error "sample '$value' is not a number"
        }
    }
    if {$first < 1 || $first > [llength $errors]} {
        error "first cycle $first is not one of the [llength $errors] cycles"
    }
    set peak [expr {$first - 1}]
    for {set k $peak} {$k < [llength $errors]} {incr k} {
        if {abs([lindex $errors $k]) > abs([lindex $errors $peak])} { set peak $k }
    }
    set largest [expr {abs([lindex $errors $peak])}]
    if {$largest < $floor} {
        error "no common-mode error of $floor V or more from cycle $first on"
    }
    set end [expr {[llength $errors] - 1}]
    if {$peak == $end} {
        error "the largest common-mode error is at the last cycle"
    }
    for {set k [expr {$peak + 1}]} {$k < [llength $errors]} {incr k} {
        if {abs([lindex $errors $k]) < $floor} { set end $k; break }
    }
    set last [expr {max(abs([lindex $errors $end]), 1e-9)}]
    return [expr {pow($last / $largest, 1.0 / ($end - $peak))}]
}
