# Bias trim search, as the tester runs it.
namespace eval ::lisdra {}
source [file join [file dirname [file normalize [info script]]] number.tcl]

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
