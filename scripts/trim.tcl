# Bias trim, as the tester runs it.
namespace eval ::lisdra {
    variable trim_settle 30e-6 ;# wait from the last TRIM pin change to the IMON reading
}
source [file join [file dirname [file normalize [info script]]] number.tcl]

# Trims one part. tester is a command prefix that takes these verbs:
#   supply NAME VOLTS     sets VDD or VDDH
#   pin NAME LEVEL        drives EN, CLK or TRIM0 to TRIM3 to 0 or 1 on the host rail (VDDH)
#   settle SECONDS        waits
#   measure IMON          returns the current into IMON, held at 0 V, in amperes
# The part is left with the kept code on its TRIM pins. Returns {code current}.
proc ::lisdra::trim_part {tester target {vdd 0.5} {vddh 1.2}} {
    foreach {name volts} [list VDD $vdd VDDH $vddh] {
        if {![is_number $volts] || $volts <= 0} {
            error "$name must be a positive voltage, got '$volts'"
        }
    }

    # POWER, CLOCK HELD, ENABLE
    {*}$tester supply VDD $vdd
    {*}$tester supply VDDH $vddh
    {*}$tester pin CLK 0
    {*}$tester pin EN 1

    # SEARCH
    lassign [trim_search [list ::lisdra::trim_reading $tester] $target] code current

    # KEEP
    trim_apply $tester $code
    return [list $code $current]
}

proc ::lisdra::trim_apply {tester code} {
    foreach pin {TRIM0 TRIM1 TRIM2 TRIM3} level [trim_bits $code] {
        {*}$tester pin $pin $level
    }
}

proc ::lisdra::trim_reading {tester code} {
    variable trim_settle
    trim_apply $tester $code
    {*}$tester settle $trim_settle
    {*}$tester measure IMON
}

# Steps the trim code from 0 to codes - 1, reads the monitor current of each through the command
# prefix read_current (called with the code, returning amperes), and keeps the code whose current
# lies nearest target. On a tie the lower code is kept, because it draws less current.
# Returns {code current}. A reading that is not a positive number fails the whole search.
proc ::lisdra::trim_search {read_current target {codes 16}} {
    if {![is_number $target] || $target <= 0} {
        error "target must be a positive current, got '$target'"
    }
    set best_code -1
    for {set code 0} {$code < $codes} {incr code} {
        set current [{*}$read_current $code]
        if {![is_number $current] || $current <= 0} {
            error "code $code: monitor current '$current' is not a positive number"
        }
        set miss [expr {abs($current - $target)}]
        if {$best_code < 0 || $miss < $best_miss} {
            set best_code $code
            set best_miss $miss
            set best_current $current
        }
    }
    if {$best_code < 0} {
        error "no code was read"
    }
    return [list $best_code $best_current]
}

# Trim pin levels, TRIM0 first, for a code.
proc ::lisdra::trim_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code must be 0 to 15, got '$code'"
    }
    lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}
}
