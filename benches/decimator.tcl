#!/usr/bin/env tclsh
# Sinc3 decimator in Icarus Verilog: the self-checking bench around the model, and the reset test.
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build decimator]
}
file mkdir $folder

# Compiles and runs one testbench, and returns its log.
proc simulate {name sources} {
    global root folder
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete -force $image
    set compile_log [file join $folder $name.compile.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths >& $compile_log} message]} {
        error "iverilog failed on $name ($message), see $compile_log"
    }
    # -N turns a $stop into an exit with status 1
    if {[catch {exec vvp -N $image >& $log} message]} {
        error "vvp failed on $name ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text name bench} {
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] != 1} {
        error "$bench printed [llength $lines] lines of $name, not one"
    }
    set line [lindex $lines 0]
    if {![regexp "^$name = \\d+\$" $line]} {
        error "$bench printed an unreadable figure: $line"
    }
    return $line
}

# BENCHES
set failed 0
foreach {bench sources name} {
    sinc3_tb {rtl/sinc3.sv model/lisdra.sv rtl/sinc3_tb.sv} failures
    sinc3_reset_tb {rtl/sinc3.sv rtl/sinc3_reset_tb.sv} unknown_outputs
} {
    if {[catch {puts [figure [simulate $bench $sources] $name $bench]} message]} {
        puts stderr $message
        set failed 1
    }
}
exit $failed
