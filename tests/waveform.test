package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts waveform.tcl]

set folder [makeDirectory waveform_cases]

proc write_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test read_wrdata-1.1 {two columns, first time column kept} {
    set path [write_file two.txt "0 1 0 5\n1e-6 2 1e-6 6\n2e-6 3 2e-6 7\n"]
    ::lisdra::read_wrdata $path 2
} {{0 1e-6 2e-6} {{1 2 3} {5 6 7}}}

test read_wrdata-2.1 {a short line fails} -body {
    ::lisdra::read_wrdata [write_file short.txt "0 1 0 5\n1e-6 2 1e-6\n"] 2
} -returnCodes error -match glob -result {*line 2: 3 fields, expected 4}

test read_wrdata-2.2 {a garbled number fails} -body {
    ::lisdra::read_wrdata [write_file garbled.txt "0 1\n1e-6 nan\n"] 1
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test read_wrdata-2.3 {an empty file fails} -body {
    ::lisdra::read_wrdata [write_file empty.txt ""] 1
} -returnCodes error -match glob -result {*holds no waveform}

test sample_at-1.1 {linear interpolation between points} {
    ::lisdra::sample_at {0 1 3} {0 10 30} {0.5 2 3}
} {5.0 20.0 30.0}

test sample_at-2.1 {a time past the end fails} -body {
    ::lisdra::sample_at {0 1} {0 1} {1.5}
} -returnCodes error -match glob -result {sample time 1.5 lies outside*}

test edge_times-1.1 {times just before rising edges 1 to count} {
    lmap value [::lisdra::edge_times 1.0 2.0 3 0.25] {format %.2f $value}
} {2.75 4.75 6.75}

test to_bits-1.1 {levels against half of the rail} {
    ::lisdra::to_bits {0.1 1.1 0.59 0.61} 1.2
} {0 1 0 1}

test mean_between-1.1 {a constant averages to itself} {
    ::lisdra::mean_between {0 1 2 3} {4 4 4 4} 0.5 2.5
} 4.0

test mean_between-1.2 {a ramp averages to its midpoint} {
    ::lisdra::mean_between {0 1 2 3} {0 1 2 3} 1 3
} 2.0

test mean_between-1.3 {an unequal step weighs each level by its time, either way round} {
    set rising [::lisdra::mean_between {0 1 1 4} {0 0 8 8} 0 4]
    set falling [::lisdra::mean_between {0 3 3 4} {8 8 0 0} 0 4]
    list $rising $falling
} {6.0 6.0}

test mean_between-2.1 {an empty window fails} -body {
    ::lisdra::mean_between {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {the window must end after it starts*}

test mean_between-2.2 {a window past the waveform fails} -body {
    ::lisdra::mean_between {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {window 1 to 3 lies outside*}

test read_figures-1.1 {names read in the order asked} {
    set path [write_file run.txt "tclk = 7.8125E-06\ncycles = 150\nvddh = 1.2\n"]
    ::lisdra::read_figures $path {cycles tclk}
} {cycles 150 tclk 7.8125E-06}

test read_figures-2.1 {a missing name fails} -body {
    ::lisdra::read_figures [write_file partial.txt "tclk = 7.8e-6\n"] {tclk ten}
} -returnCodes error -match glob -result {*gives no ten}

test read_figures-2.2 {a garbled value fails} -body {
    ::lisdra::read_figures [write_file garbled_run.txt "ten = 1e-6x\n"] {ten}
} -returnCodes error -match glob -result {*ten is '1e-6x', not a number}

removeDirectory waveform_cases
cleanupTests
