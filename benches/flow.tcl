#!/usr/bin/env tclsh
# The sinc3 decimator through the stock OpenROAD flow, then timed at its slow and fast corners.
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
set flow_home $env(FLOW_HOME)
set platform [file join $flow_home platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 sinc3 base]
set logs [file join $work logs ihp-sg13g2 sinc3 base]
set reports [file join $work reports ihp-sg13g2 sinc3 base]

proc fail {message {log ""}} {
    if {$log ne "" && [file exists $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
    }
    puts stderr "flow: $message"
    exit 1
}

proc read_json {path} {
    if {![file exists $path]} { fail "no $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

proc number {value what} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
        fail "$what reads '$value'"
    }
    return $value
}

# FLOW
# It runs from the work folder, so nothing lands in $FLOW_HOME. A hand run into build/flow starts
# afresh too, because make would otherwise keep the results of an older configuration.
foreach folder {logs objects reports results} { file delete -force [file join $work $folder] }
set log [file join $work flow.log]
set make [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish]
set here [pwd]
cd $work
if {[catch {exec {*}$make >& $log}]} { fail "the ORFS flow stopped (log $log)" $log }
cd $here
foreach file {6_final.odb 6_final.gds 6_final.v 6_final.spef} {
    if {![file exists [file join $results $file]]} { fail "the flow wrote no $file" }
}

# ROUTING
set route [read_json [file join $logs 5_2_route.json]]
if {![dict exists $route detailedroute__route__drc_errors]} { fail "5_2_route.json has no detailedroute__route__drc_errors" }
set violations [number [dict get $route detailedroute__route__drc_errors] route_violations]

# TIMING
# One OpenSTA session a corner, with the SDC read as once the tree is built.
foreach corner {slow fast} lib {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set script [file join $work time_$corner.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [file join $platform lib $lib]"
    puts $channel "read_verilog [file join $results 6_final.v]"
    puts $channel "link_design sinc3"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "set ::clock_tree_built 1"
    puts $channel "read_sdc [file join $root flow sinc3.sdc]"
    puts $channel "set_timing_derate -early 0.95"
    puts $channel "set_timing_derate -late 1.05"
    puts $channel "check_setup -verbose"
    puts $channel "report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3"
    puts $channel "report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3"
    puts $channel {puts "SLACK setup [worst_slack -max] hold [worst_slack -min]"}
    close $channel
    set report [file join $work timing_$corner.log]
    if {[catch {exec sta -no_splash -exit $script >& $report}]} { fail "OpenSTA stopped at $corner (log $report)" $report }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^SLACK setup (\S+) hold (\S+)$} $text -> setup hold]} { fail "no slack in $report" $report }
    if {[regexp -line {^(Error|.*unconstrained|.*unclocked|.*no clock).*} $text line]} { fail "$corner: $line" $report }
    set slack($corner) [expr {min([number $setup "$corner setup slack"], [number $hold "$corner hold slack"])}]
    puts stderr "$corner: setup slack $setup ns, hold slack $hold ns"
}

# DIE AREA
# Core, power ring and margin, from the final DEF
set channel [open [file join $results 6_final.def] r]
set def [read $channel]
close $channel
if {![regexp -line {^UNITS DISTANCE MICRONS (\d+) ;} $def -> dbu]
    || ![regexp -line {^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;} $def -> x0 y0 x1 y1]} {
    fail "no die area in 6_final.def"
}
set area [expr {double($x1 - $x0) * ($y1 - $y0) / $dbu / $dbu}]

puts "route_violations = $violations"
puts [format "slack_slow_ns = %.4f" $slack(slow)]
puts [format "slack_fast_ns = %.4f" $slack(fast)]
puts [format "area_um2 = %.1f" $area]
