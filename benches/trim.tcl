#!/usr/bin/env tclsh
# Trim procedure on the whole macro: ngspice stands in for the tester, the corner's header and netlist for the part.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
set folder $env(SIGNOFF_DIR)
set deck [file join $folder trim.sp]
set channel [open [file join $root benches fixture.inc] r]
regexp -line {^\.param i_rep = (\S+)n$} [read $channel] -> target_na
close $channel
set target [expr {$target_na * 1e-9}]

# DECK
set channel [open $deck w]
puts $channel "Lisdra trim: the tester's search with the clock stopped"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel ".param vin_fs=0 ten=1 supply_t0=0 tramp=2e-6"
puts $channel ".include [file join $root benches modulator.inc]"
puts $channel ".end"
close $channel

# TESTER
set log [open [file join $folder trim.log] w]
set tester [open [list |ngspice -p $deck 2>@1] r+]
fconfigure $tester -buffering line

# Sends commands and returns what ngspice printed up to the marker.
proc ask {commands} {
    global tester log
    foreach command $commands {
        puts $tester $command
    }
    puts $tester "echo END_OF_REPLY"
    set reply {}
    while {[gets $tester line] >= 0} {
        puts $log $line
        if {[string match *END_OF_REPLY* $line] && ![string match *echo* $line]} {
            return $reply
        }
        if {[regexp -nocase {error|singular|failed|aborted|too small} $line]} {
            error "ngspice: $line"
        }
        lappend reply $line
    }
    error "ngspice stopped before answering"
}

proc reading {reply name} {
    foreach line $reply {
        if {[regexp "^$name = (\\S+)" $line -> value]} {
            return $value
        }
    }
    error "no reading of $name"
}

proc apply_code {code} {
    global env
    set commands {}
    foreach pin {0 1 2 3} bit [::lisdra::trim_bits $code] {
        lappend commands "alter vtrim$pin dc = [expr {$bit * $env(SIGNOFF_VDDH)}]"
    }
    return $commands
}

# A short transient from rest stands in for the tester's settling time, because the macro's
# latches and pump leave the operating point without a solution.
set settle {"tran 20n 30u 0 500n uic" "meas tran imon avg i(vimon) from=25u to=30u"}

proc read_imon {code} {
    global settle
    set reply [ask [concat [apply_code $code] $settle {"print abs(imon)"}]]
    return [reading $reply abs\\(imon\\)]
}

set failed [catch {
    ask [list "alter @ven\[pulse\] = \[ $env(SIGNOFF_VDDH) $env(SIGNOFF_VDDH) 0 20n 20n 1 2 \]"]
    lassign [::lisdra::trim_search read_imon $target] code current
    set reply [ask [concat [apply_code $code] $settle {
        "meas tran vdda avg v(xdut.vdda) from=25u to=30u"
        "meas tran vddr avg v(xdut.vddr) from=25u to=30u"
        "print vdda vddr"}]]
    set vdda [reading $reply vdda]
    set vddr [reading $reply vddr]
} message]
catch {puts $tester quit; close $tester}
close $log
if {$failed} {
    puts stderr "trim search failed: $message"
    exit 1
}

# FIGURES
puts "trim_code = $code"
puts "imon_na = [format %.2f [expr {$current * 1e9}]]"
puts "vdda = [format %.4f $vdda]"
puts "vddr = [format %.4f $vddr]"
puts "replica_error_pct = [format %.2f [expr {100.0 * abs($current - $target) / $target}]]"
