#!/usr/bin/env tclsh
# Each bench's simulation time in a sign-off run, for the README's run-time table:
# tclsh scripts/run_time.tcl BUILD, BUILD holding signoff/NAME/spec. For every run folder it
# adds up ngspice's own analysis time of each log that prints one (the last figure of a log,
# which ngspice keeps as a running total), and gives the folder's span of file times as wall
# time, an upper bound on the CPU time of a run that holds one simulation at a time.
set build [lindex $argv 0]
if {$build eq ""} {
    error "usage: run_time.tcl BUILD"
}

proc logs {folder} {
    set found [glob -nocomplain -directory $folder *.log]
    foreach sub [glob -nocomplain -directory $folder -type d *] {
        lappend found {*}[logs $sub]
    }
    return $found
}

puts "| configuration | bench | run | ngspice CPU (min) | wall (min) |"
puts "|---|---|---|---|---|"
foreach config [lsort [glob -nocomplain -directory [file join $build signoff] -type d *]] {
    foreach bench [lsort [glob -nocomplain -directory [file join $config spec] -type d *]] {
        foreach run [lsort -dictionary [glob -nocomplain -directory $bench -type d *]] {
            set cpu 0.0
            set times {}
            foreach log [logs $run] {
                lappend times [file mtime $log]
                set channel [open $log r]
                set spent [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} [read $channel]]
                close $channel
                if {[llength $spent]} {
                    set cpu [expr {$cpu + [lindex $spent end]}]
                }
            }
            foreach item [glob -nocomplain -directory $run *] {
                lappend times [file mtime $item]
            }
            set wall [expr {([tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]) / 60.0}]
            set cpu_text [expr {$cpu > 0 ? [format %.1f [expr {$cpu / 60}]] : "not printed"}]
            puts "| [file tail $config] | [file tail $bench] | [file tail $run] | $cpu_text | [format %.1f $wall] |"
        }
    }
}
