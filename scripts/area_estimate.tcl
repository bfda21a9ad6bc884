#!/usr/bin/env tclsh
# Area of each block of the top, estimated from its devices and capacitors, and scaled by the
# ratio of INT1's drawn area to its own estimate.
set root [file dirname [file dirname [file normalize [info script]]]]
set drawn_int1 [expr {[llength $argv] ? [lindex $argv 0] : 116350.0}]

# SUBCIRCUITS
# name -> {parameter defaults} and its instance lines
set cells {}
foreach path [glob [file join $root cells *.spice]] {
    set channel [open $path r]
    set name ""
    foreach line [split [read $channel] \n] {
        set line [regsub {\s*\$.*$} $line {}]
        if {[regexp {^\.subckt (\S+)(.*)$} $line -> name rest]} {
            set defaults {}
            foreach word $rest {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set defaults $key $value }
            }
            dict set cells $name defaults $defaults
            dict set cells $name lines {}
        } elseif {[string match .ends* $line]} {
            set name ""
        } elseif {$name ne "" && [string match x* $line]} {
            dict with cells $name { lappend lines $line }
        }
    }
    close $channel
}

# a value in metres, from an SI number or a braced expression of the parameters
proc value {text parameters} {
    set text [string trim $text "{}"]
    dict for {key setting} $parameters {
        set text [regsub -all "\\m$key\\M" $text "([value $setting {}])"]
    }
    set text [regsub -all {([0-9.]+)(u)\M} $text {(\1e-6)}]
    set text [regsub -all {([0-9.]+)(p)\M} $text {(\1e-12)}]
    set text [regsub -all {([0-9.]+)(f)\M} $text {(\1e-15)}]
    return [expr $text]
}

# DEVICE AREA
# A MOS finger takes its width plus 0.6 um by its length plus 0.9 um (contacts and spacing);
# a MIM capacitor its plate plus 1.2 um a side.
proc area {cell parameters} {
    global cells
    set parameters [dict merge [dict get $cells $cell defaults] $parameters]
    set total 0.0
    foreach line [dict get $cells $cell lines] {
        set words [regexp -inline -all {\S+} $line]
        set settings {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key setting]} {
                dict set settings $key $setting
            } elseif {$settings eq {}} {
                set model $word
            }
        }
        set evaluated [dict map {key setting} $settings {value $setting $parameters}]
        switch -glob -- $model {
            sg13_lv_* {
                set fingers [expr {[dict exists $evaluated ng] ? [dict get $evaluated ng] : 1}]
                set width [expr {[dict get $evaluated w] * 1e6 / $fingers}]
                set length [expr {[dict get $evaluated l] * 1e6}]
                set total [expr {$total + $fingers * ($width + 0.6) * ($length + 0.9)}]
            }
            cap_cmim {
                set width [expr {[dict get $evaluated w] * 1e6}]
                set length [expr {[dict get $evaluated l] * 1e6}]
                set total [expr {$total + ($width + 2.4) * ($length + 2.4)}]
            }
            default {
                set total [expr {$total + [area $model $settings]}]
            }
        }
    }
    return $total
}

# BLOCKS
set scale [expr {$drawn_int1 / [area int1 {}]}]
puts "int1_devices_um2 = [format %.0f [area int1 {}]]"
puts "int1_drawn_um2 = [format %.0f $drawn_int1]"
puts "scale = [format %.2f $scale]"
set rest 0.0
foreach line [dict get $cells lisdra lines] {
    set words [regexp -inline -all {\S+} $line]
    set block [lindex $words end]
    if {$block eq "int1"} {
        continue
    }
    set devices [area $block {}]
    set estimate [expr {$scale * $devices}]
    set rest [expr {$rest + $estimate}]
    puts "${block}_devices_um2 = [format %.0f $devices]"
    puts "${block}_um2 = [format %.0f $estimate]"
}
puts "rest_um2 = [format %.0f $rest]"
puts "macro_um2 = [format %.0f [expr {$rest + $drawn_int1}]]"
