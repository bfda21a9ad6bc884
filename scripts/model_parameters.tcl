# Loop parameters of the real-number model from the block benches' figures.
namespace eval ::lisdra {}
source [file join [file dirname [file normalize [info script]]] number.tcl]

# Charge fraction that an SC integrator transfers in a cycle, and the share of its state that it
# loses, for an amplifier of gain_db and a ratio of sampled to feedback capacitance.
proc ::lisdra::integrator_transfer {gain_db ratio} {
    foreach {name value} [list gain_db $gain_db ratio $ratio] {
        if {![is_number $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$ratio <= 0} {
        error "capacitance ratio must be positive, got $ratio"
    }
    set gain [expr {pow(10.0, $gain_db / 20.0)}]
    set transferred [expr {1.0 / (1.0 + (1.0 + $ratio) / $gain)}]
    set retention [expr {(1.0 + 1.0 / $gain) * $transferred}]
    return [list $transferred [expr {1.0 - $retention}]]
}

# Share of a step that a single-pole amplifier has settled after window_us.
proc ::lisdra::settled_fraction {tau_us window_us} {
    if {![is_number $tau_us] || $tau_us <= 0} {
        error "time constant '$tau_us' is not a positive number"
    }
    if {![is_number $window_us] || $window_us <= 0} {
        error "settling window '$window_us' is not a positive number"
    }
    return [expr {1.0 - exp(-$window_us / $tau_us)}]
}

# The model's plusargs from a dictionary of block figures:
#   retention, tau_a2_us   INT1 (int1 bench)
#   int1_error_mv          INT1's input-referred error at +1/2 of full scale (int1_transfer bench)
#   int2_gain_db           INT2's loaded gain over its swing (int2_gain bench)
#   offset_mv              comparator offset (comparator offset bench)
#   noise_estimate_uv      input-referred noise a sample (noise bench), an estimate
# int2_ratio is INT2's sampled over feedback capacitance, window_us the time A2 has in phase 1.
# The int1 bench prints no tau_a2_us where A2's tail is under its fit's floor within the first
# samples, and INT1's transfer is then taken as complete.
proc ::lisdra::model_plusargs {figures int2_ratio window_us} {
    foreach name {retention tau_a2_us int1_error_mv int2_gain_db offset_mv noise_estimate_uv} {
        if {![dict exists $figures $name]} {
            if {$name eq "tau_a2_us"} {
                continue
            }
            error "no figure $name for the model"
        }
        if {![is_number [dict get $figures $name]]} {
            error "figure $name '[dict get $figures $name]' is not a number"
        }
    }
    lassign [integrator_transfer [dict get $figures int2_gain_db] $int2_ratio] gain2 leak2
    set gain1 1.0
    if {[dict exists $figures tau_a2_us]} {
        set gain1 [settled_fraction [dict get $figures tau_a2_us] $window_us]
    }
    return [list \
        gain1=[format %.6g $gain1] \
        leak1=[format %.6g [expr {1.0 - [dict get $figures retention]}]] \
        error1=[format %.6g [expr {1e-3 * [dict get $figures int1_error_mv]}]] \
        gain2=[format %.6g $gain2] \
        leak2=[format %.6g $leak2] \
        offset=[format %.6g [expr {1e-3 * [dict get $figures offset_mv]}]] \
        noise=[format %.6g [expr {1e-6 * [dict get $figures noise_estimate_uv]}]]]
}
