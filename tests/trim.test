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

# FAKE TESTER
# The part reads its code back from the TRIM pins, TRIM0 the least significant bit, and answers
# measure IMON from table. Every call goes to tester_log.
proc fake_tester {table verb args} {
    global pins tester_log
    lappend tester_log [concat $verb $args]
    switch -- $verb {
        supply - settle {}
        pin {
            lassign $args name level
            if {$level ni {0 1}} {
                error "pin $name: level '$level' is not 0 or 1"
            }
            dict set pins $name $level
        }
        measure {
            return [lindex $table [pin_code]]
        }
        default {
            error "fake tester has no verb '$verb'"
        }
    }
}

proc pin_code {} {
    global pins
    set code 0
    foreach name {TRIM3 TRIM2 TRIM1 TRIM0} {
        set code [expr {2 * $code + [dict get $pins $name]}]
    }
    return $code
}

proc new_part {} {
    global pins tester_log
    set pins {}
    set tester_log {}
}

proc linear_table {} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {linear_part $code}
}

# Trims a fresh part and returns the kept code, its current in nA, and the code left on the pins.
proc trim_fake_part {table target} {
    new_part
    lassign [::lisdra::trim_part [list fake_tester $table] $target] code current
    list $code [format %.1f [expr {$current * 1e9}]] [pin_code]
}

test trim_part-1.1 {nearest code of a linear part, left on the pins} {
    trim_fake_part [linear_table] 160e-9
} {3 140.0 3}

# Every code reads 1 uA apart from code 6 (120 nA) and its neighbours (50 and 190 nA), so keeping
# a neighbour of the nearest code shows.
test trim_part-1.2 {the code kept is the one whose current was nearest} {
    set table [lrepeat 16 1e-6]
    lset table 5 50e-9
    lset table 6 120e-9
    lset table 7 190e-9
    trim_fake_part $table 130e-9
} {6 120.0 6}

# Code 1 (TRIM0 high) and code 8 (TRIM3 high) read 60 and 340 nA; with TRIM3 taken as the
# least significant bit the search would keep code 8.
test trim_part-1.3 {TRIM0 is the least significant bit} {
    trim_fake_part [linear_table] 60e-9
} {1 60.0 1}

test trim_part-1.4 {bit order on a code that is not a palindrome: 0b1101} {
    set table [lrepeat 16 1e-6]
    lset table 13 160e-9
    lset table 11 161e-9
    trim_fake_part $table 160e-9
} {13 160.0 13}

test trim_part-1.5 {currents rising with the code} {
    trim_fake_part [linear_table] 455e-9
} {11 460.0 11}

test trim_part-1.6 {currents falling with the code} {
    trim_fake_part [lreverse [linear_table]] 455e-9
} {4 460.0 4}

# Readings of 0.25 and 0.75 A lie exactly 0.25 A either side of 0.5 A.
test trim_part-1.7 {a tie keeps the lower code, rising and falling} {
    set results {}
    foreach {low high} {5 6 5 9} {
        foreach {first second} {0.25 0.75 0.75 0.25} {
            set table [lrepeat 16 4.0]
            lset table $low $first
            lset table $high $second
            lappend results [lindex [trim_fake_part $table 0.5] 0]
        }
    }
    set results
} {5 5 5 5}

test trim_part-1.8 {supplies, clock held and enable come first, then pins, wait and reading per code} {
    new_part
    ::lisdra::trim_part [list fake_tester [linear_table]] 160e-9
    list [lrange $tester_log 0 3] [lrange $tester_log 4 9] [lrange $tester_log 10 15] \
        [llength $tester_log] [lrange $tester_log end-3 end]
} [list {{supply VDD 0.5} {supply VDDH 1.2} {pin CLK 0} {pin EN 1}} \
    [list {pin TRIM0 0} {pin TRIM1 0} {pin TRIM2 0} {pin TRIM3 0} [list settle $::lisdra::trim_settle] {measure IMON}] \
    [list {pin TRIM0 1} {pin TRIM1 0} {pin TRIM2 0} {pin TRIM3 0} [list settle $::lisdra::trim_settle] {measure IMON}] \
    [expr {4 + 16 * 6 + 4}] {{pin TRIM0 1} {pin TRIM1 1} {pin TRIM2 0} {pin TRIM3 0}}]

test trim_part-1.9 {every reading follows a wait of the settle time} {
    new_part
    ::lisdra::trim_part [list fake_tester [linear_table]] 160e-9
    set waits 0
    set previous {}
    foreach call $tester_log {
        if {[lindex $call 0] eq "measure" && $previous eq [list settle $::lisdra::trim_settle]} {
            incr waits
        }
        set previous $call
    }
    set waits
} 16

test trim_part-1.10 {supplies other than the defaults reach the tester} {
    new_part
    ::lisdra::trim_part [list fake_tester [linear_table]] 160e-9 0.45 1.08
    lrange $tester_log 0 1
} {{supply VDD 0.45} {supply VDDH 1.08}}

test trim_part-1.11 {the settle time is 30 us} {
    set ::lisdra::trim_settle
} 30e-6

test trim_part-2.1 {a missing reading fails} -body {
    new_part
    ::lisdra::trim_part [list fake_tester [lrange [linear_table] 0 9]] 160e-9
} -returnCodes error -match glob -result {code 10: monitor current ''*}

test trim_part-2.2 {a garbled reading fails} -body {
    new_part
    ::lisdra::trim_part [list fake_tester [lreplace [linear_table] 9 9 3.8e-7A]] 160e-9
} -returnCodes error -match glob -result {code 9: monitor current '3.8e-7A'*}

test trim_part-2.3 {a negative reading fails} -body {
    new_part
    ::lisdra::trim_part [list fake_tester [lreplace [linear_table] 2 2 -1.0e-7]] 160e-9
} -returnCodes error -match glob -result {code 2: monitor current '-1.0e-7'*}

test trim_part-2.4 {a reading of zero fails} -body {
    new_part
    ::lisdra::trim_part [list fake_tester [lreplace [linear_table] 0 0 0]] 160e-9
} -returnCodes error -match glob -result {code 0: monitor current '0'*}

test trim_part-2.5 {a tester that cannot measure fails the part} -body {
    ::lisdra::trim_part [list broken_tester] 160e-9
} -setup {
    proc broken_tester {verb args} {
        if {$verb eq "measure"} { error "IMON: meter overload" }
    }
} -cleanup {
    rename broken_tester {}
} -returnCodes error -result {IMON: meter overload}

test trim_part-2.6 {a supply that is not a number fails before the tester is touched} -body {
    new_part
    catch {::lisdra::trim_part [list fake_tester [linear_table]] 160e-9 0.5V} message
    list $message $tester_log
} -result {{VDD must be a positive voltage, got '0.5V'} {}}

cleanupTests
