package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts wakeup.tcl]

proc settled_cm {count} { lrepeat $count {0.0 0.0} }
set rising {0.0 0.5 0.8 0.9 0.96 0.97 0.99}
set boost [concat $rising [lrepeat 20 1.0]]

test wakeup-1.1 {booster alone: first sample inside 5 percent} {
    ::lisdra::wakeup_cycles $boost [settled_cm [llength $boost]]
} 5

test wakeup-1.2 {a late common-mode excursion moves the end} {
    set cm [settled_cm [llength $boost]]
    lset cm 7 {0.0 -0.025}
    ::lisdra::wakeup_cycles $boost $cm
} 9

test wakeup-1.3 {booster late, common mode early} {
    set late [concat {0.0 0.5 0.8 0.9 0.92 0.93 0.94 0.94 0.94} [lrepeat 20 1.0]]
    set cm [settled_cm [llength $late]]
    lset cm 2 {0.03 0.0}
    ::lisdra::wakeup_cycles $late $cm
} 10

test wakeup-1.4 {common mode late, booster early} {
    set cm [settled_cm [llength $boost]]
    lset cm 8 {0.021 0.0}
    ::lisdra::wakeup_cycles $boost $cm
} 10

test wakeup-1.5 {a sample that leaves the band after settling counts} {
    set late [lreplace $boost 12 12 0.90]
    ::lisdra::wakeup_cycles $late [settled_cm [llength $late]]
} 14

test wakeup-1.6 {final value is the mean of the last eight samples} {
    set ramp [concat {0.0 0.5} [lrepeat 14 0.955] [lrepeat 7 1.0] {1.04}]
    ::lisdra::wakeup_cycles $ramp [settled_cm [llength $ramp]]
} 3

test wakeup-2.1 {shrink is the mean ratio from the largest error to the floor} {
    format %.3f [::lisdra::cm_shrink {0.010 0.040 0.020 0.010 0.005 0.0025 0.00125 0.0011} 1]
} 0.500

test wakeup-2.2 {the largest error is taken from the first cycle given on} {
    format %.3f [::lisdra::cm_shrink {0.090 0.027 0.009 0.003 0.001} 2]
} 0.333

test wakeup-2.3 {a sign change is a shrink by magnitude} {
    format %.3f [::lisdra::cm_shrink {-0.020 0.010 -0.004 0.001} 1]
} 0.368

test wakeup-2.4 {an error that stays above the floor is measured to the last cycle} {
    format %.3f [::lisdra::cm_shrink {0.020 0.018 0.0162} 1]
} 0.900

test wakeup-2.5 {nothing above the floor fails} -body {
    ::lisdra::cm_shrink {0.001 0.0005 0.0001} 1
} -returnCodes error -match glob -result {no common-mode error*}

test wakeup-2.6 {an error that grows to the last cycle fails} -body {
    ::lisdra::cm_shrink {0.010 0.015 0.020} 1
} -returnCodes error -match glob -result {*at the last cycle}

test wakeup-2.7 {a sample that is not a number fails} -body {
    ::lisdra::cm_shrink {0.010 nan 0.002} 1
} -returnCodes error -match glob -result {sample 'nan'*}

cleanupTests
