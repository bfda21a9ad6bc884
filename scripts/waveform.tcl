# Reading ngspice wrdata files and sampling them at clock edges.
namespace eval ::lisdra {}
source [file join [file dirname [file normalize [info script]]] number.tcl]

# Returns the list of times and the list of value columns. wrdata writes
# "time value" pairs for every vector, so only the first time column is kept.
proc ::lisdra::read_wrdata {path count} {
    set channel [open $path r]
    set times {}
    for {set k 0} {$k < $count} {incr k} { set column($k) {} }
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 2 * $count} {
            close $channel
            error "$path line $line_number: [llength $fields] fields, expected [expr {2 * $count}]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                close $channel
                error "$path line $line_number: '$field' is not a number"
            }
        }
        lappend times [lindex $fields 0]
        for {set k 0} {$k < $count} {incr k} {
            lappend column($k) [lindex $fields [expr {2 * $k + 1}]]
        }
    }
    close $channel
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    set columns {}
    for {set k 0} {$k < $count} {incr k} { lappend columns $column($k) }
    return [list $times $columns]
}

# Linear interpolation of one column at each time of a sorted list of sample times.
proc ::lisdra::sample_at {times values sample_times} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach when $sample_times {
        if {$when < [lindex $times 0] || $when > [lindex $times end]} {
            error "sample time $when lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $when} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + double($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Times just before rising edges 1 .. count of a clock whose edge 0 is at first_edge.
proc ::lisdra::edge_times {first_edge period count {lead 50e-9}} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result [expr {$first_edge + $k * $period - $lead}]
    }
    return $result
}

# Logic levels from voltages, against half of the rail.
proc ::lisdra::to_bits {voltages rail} {
    lmap value $voltages {expr {$value > $rail / 2.0 ? 1 : 0}}
}

# Time average of a column between two times, trapezoidal, the ends interpolated.
proc ::lisdra::mean_between {times values from to} {
    if {!($to > $from)} {
        error "the window must end after it starts, got $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the waveform"
    }
    lassign [sample_at $times $values [list $from $to]] first last
    set area 0.0
    set previous_time $from
    set previous_value $first
    foreach when $times value $values {
        if {$when <= $from} { continue }
        if {$when >= $to} { break }
        set area [expr {$area + ($when - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $when
        set previous_value $value
    }
    set area [expr {$area + ($to - $previous_time) * ($last + $previous_value) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

# Figures written as "name = value" lines. Every name asked for must be there, as a number.
proc ::lisdra::read_figures {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "$path gives no $name"
        }
        if {![is_number $value]} {
            error "$path: $name is '$value', not a number"
        }
        lappend result $name $value
    }
    return $result
}
