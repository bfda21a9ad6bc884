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
set aperture 5e-6 ;# IMON is the mean over the last 5 us of each wait

# DECK
set channel [open $deck w]
puts $channel "Lisdra trim: the tester's search with the clock stopped"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel ".param vin_fs=0 ten=1 supply_t0=0 tramp=2e-6"
puts $channel ".include [file join $root benches modulator.inc]"
puts $channel ".end"
close $channel

# NGSPICE
set log [open [file join $folder trim.log] w]
set spice [open [list |ngspice -p $deck 2>@1] r+]
fconfigure $spice -buffering line

# Sends commands and returns what ngspice printed up to the marker.
proc ask {commands} {
    global spice log
    foreach command $commands {
        puts $spice $command
    }
    puts $spice "echo END_OF_REPLY"
    set reply {}
    while {[gets $spice line] >= 0} {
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

# TESTER
# The corner's header sets both supplies, so the tester only confirms the levels it is asked for.
set corner_supply [dict create VDD $env(SIGNOFF_VDD) VDDH $env(SIGNOFF_VDDH)]
set supply {}
set settled {}

proc tester {verb args} {
    global corner_supply supply settled aperture
    switch -- $verb {
        supply {
            lassign $args name volts
            if {![dict exists $corner_supply $name]} {
                error "tester has no supply $name"
            }
            if {abs($volts - [dict get $corner_supply $name]) > 1e-9} {
                error "supply $name: the corner sets [dict get $corner_supply $name] V, the procedure asks for $volts V"
            }
            dict set supply $name $volts
        }
        pin {
            lassign $args name level
            if {$level ni {0 1}} {
                error "pin $name: level '$level' is not 0 or 1"
            }
            if {![dict exists $supply VDDH]} {
                error "pin $name driven before VDDH is set"
            }
            set volts [expr {$level * [dict get $supply VDDH]}]
            switch -regexp -matchvar match -- $name {
                {^TRIM([0-3])$} { set commands [list "alter vtrim[lindex $match 1] dc = $volts"] }
                {^EN$} { set commands [list "alter @ven\[pulse\] = \[ $volts $volts 0 20n 20n 1 2 \]"] }
                {^CLK$} { set commands [list "alter vclkgate dc = 0" "alter vclkhold dc = $volts"] }
                default { error "tester has no pin $name" }
            }
            ask $commands
            set settled {}
        }
        settle {
            # Every wait is a transient from rest, because the macro's latches and pump leave
            # the operating point without a solution.
            set seconds [lindex $args 0]
            if {![::lisdra::is_number $seconds] || $seconds <= $aperture} {
                error "settle time '$seconds' is not a number above the ${aperture} s aperture"
            }
            ask [list [format "tran 20n %g 0 500n uic" $seconds]]
            set settled $seconds
        }
        measure {
            if {[lindex $args 0] ne "IMON"} {
                error "tester cannot measure '[lindex $args 0]'"
            }
            if {$settled eq {}} {
                error "IMON read without a wait since the last pin change"
            }
            set reply [ask [list "meas tran imon avg i(vimon) [window]" "print abs(imon)"]]
            return [reading $reply abs\\(imon\\)]
        }
        default {
            error "tester has no verb '$verb'"
        }
    }
}

proc window {} {
    global settled aperture
    format "from=%g to=%g" [expr {$settled - $aperture}] $settled
}

# TRIM
set failed [catch {
    lassign [::lisdra::trim_part tester $target $env(SIGNOFF_VDD) $env(SIGNOFF_VDDH)] code current
    tester settle $::lisdra::trim_settle
    set reply [ask [list "meas tran vdda avg v(xdut.vdda) [window]" \
        "meas tran vddr avg v(xdut.vddr) [window]" "print vdda vddr"]]
    set vdda [reading $reply vdda]
    set vddr [reading $reply vddr]
} message]
catch {puts $spice quit; close $spice}
close $log
if {$failed} {
    puts stderr "trim procedure failed: $message"
    exit 1
}

# FIGURES
puts "trim_code = $code"
puts "imon_na = [format %.2f [expr {$current * 1e9}]]"
puts "vdda = [format %.4f $vdda]"
puts "vddr = [format %.4f $vddr]"
puts "replica_error_pct = [format %.2f [expr {100.0 * abs($current - $target) / $target}]]"
