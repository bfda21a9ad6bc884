package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts trim.tcl]

# Monitor currents of a made-up part, 40 nA a code step from 20 nA.
proc linear_part {code} { expr {20e-9 + 40e-9 * $code} }
proc table_part {table code} { lindex $table $code }

test trim-1.1 {nearest code of a linear part, and its current} {
    lassign [::lisdra::trim_search linear_part 160e-9] code current
    list $code [format %.1f [expr {$current * 1e9}]]
} {3 140.0}

test trim-1.2 {a target between two codes picks the nearer one} {
    lindex [::lisdra::trim_search linear_part 175e-9] 0
} 4

test trim-1.3 {falling currents are searched the same way} {
    set table [lreverse [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {linear_part $code}]]
    lindex [::lisdra::trim_search [list table_part $table] 150e-9] 0
} 12

test trim-1.4 {a tie keeps the lower code, whichever order the currents come in} {
    set rising [lrepeat 16 4.0]
    lset rising 5 0.25
    lset rising 9 0.75
    set falling [lrepeat 16 4.0]
    lset falling 5 0.75
    lset falling 9 0.25
    list [lindex [::lisdra::trim_search [list table_part $rising] 0.5] 0] \
        [lindex [::lisdra::trim_search [list table_part $falling] 0.5] 0]
} {5 5}

test trim-1.5 {a target above every code keeps the top code} {
    lindex [::lisdra::trim_search linear_part 10e-6] 0
} 15

test trim-1.6 {bits of a code, TRIM0 first} {
    list [::lisdra::trim_bits 0] [::lisdra::trim_bits 1] [::lisdra::trim_bits 6] [::lisdra::trim_bits 15]
} {{0 0 0 0} {1 0 0 0} {0 1 1 0} {1 1 1 1}}

test trim-2.1 {a garbled reading fails} -body {
    ::lisdra::trim_search [list table_part [lreplace [lrepeat 16 1e-7] 7 7 1e-7x]] 160e-9
} -returnCodes error -match glob -result {code 7: monitor current '1e-7x'*}

test trim-2.2 {a missing reading fails} -body {
    ::lisdra::trim_search [list table_part [lrepeat 12 1e-7]] 160e-9
} -returnCodes error -match glob -result {code 12: monitor current ''*}

test trim-2.3 {a negative reading fails} -body {
    ::lisdra::trim_search [list table_part [lreplace [lrepeat 16 1e-7] 0 0 -1e-7]] 160e-9
} -returnCodes error -match glob -result {code 0:*}

test trim-2.5 {a reading of nan fails} -body {
    ::lisdra::trim_search [list table_part [lreplace [lrepeat 16 1e-7] 3 3 NaN]] 160e-9
} -returnCodes error -match glob -result {code 3:*}

test trim-2.4 {a code out of range fails} -body {
    ::lisdra::trim_bits 16
} -returnCodes error -match glob -result {trim code must be 0 to 15*}

cleanupTests
