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

test wakeup-2.1 {too few samples fail} -body {
    ::lisdra::wakeup_cycles {1.0 1.0 1.0} [settled_cm 3]
} -returnCodes error -match glob -result {need at least 16*}

test wakeup-2.2 {a garbled sample fails} -body {
    set bad [lreplace $boost 3 3 nan?]
    ::lisdra::wakeup_cycles $bad [settled_cm [llength $bad]]
} -returnCodes error -match glob -result {sample 'nan?' is not a number}

test wakeup-2.5 {a sample of nan fails} -body {
    set bad [lreplace $boost 4 4 nan]
    ::lisdra::wakeup_cycles $bad [settled_cm [llength $bad]]
} -returnCodes error -match glob -result {sample 'nan' is not a number}

test wakeup-2.3 {sample counts that differ fail} -body {
    ::lisdra::wakeup_cycles $boost [settled_cm 10]
} -returnCodes error -match glob -result {common-mode samples*}

test wakeup-2.4 {a run that never settles fails} -body {
    set ripple {}
    for {set k 0} {$k < 30} {incr k} { lappend ripple [expr {$k % 2 ? 1.2 : 0.8}] }
    ::lisdra::wakeup_cycles $ripple [settled_cm 30]
} -returnCodes error -match glob -result {not settled*}

cleanupTests
