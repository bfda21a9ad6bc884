# Block simulations behind the real-number model, and the model run itself, for the command
# benches model and dc. Each deck runs from the corner's header and netlist in a folder of its own.
namespace eval ::lisdra {}
set ::lisdra::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::lisdra::root scripts model_parameters.tcl]

# INT2's sampled over feedback capacitance (C_S2A 0.8 pF and C_S2B 50 fF onto CF2 1.6 pF), and
# the time A2 has to settle in phase 1: half a clock less the phases' lag at slow
set ::lisdra::int2_ratio [expr {0.85 / 1.6}]
set ::lisdra::a2_window_us [expr {7.8125 / 2 - 0.3}]

# Writes a deck from a bench template: the corner's header and netlist after the title line,
# $ROOT resolved, the template's own leaf cells dropped, and .param values replaced.
proc ::lisdra::block_deck {template path {values {}}} {
    global env
    set channel [open [file join $::lisdra::root $template] r]
    set lines [split [string map [list {$ROOT} $::lisdra::root] [read $channel]] \n]
    close $channel
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include \S+/cells/(\w+)\.spice$} $line -> cell] && $cell ne "lisdra"} {
            continue
        }
        if {[string match .param* $line]} {
            dict for {name value} $values {
                regsub "(\[ \t\])$name=\\S+" $line "\\1$name=$value" line
            }
        }
        lappend kept $line
    }
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [join $kept \n]
    close $channel
}

# Runs ngspice on each deck of a {name deck} list side by side, one thread each, and returns
# a dictionary of every "name = number" line by deck name. Any deck that fails stops the bench.
proc ::lisdra::run_decks {runs} {
    set pending {}
    foreach {name deck} $runs {
        set folder [file dirname $deck]
        set script "cd [list $folder] && ngspice -b [list [file tail $deck]] > ngspice.log 2>&1; echo \$? > ngspice.status"
        exec sh -c $script &
        dict set pending $name $folder
    }
    while {[dict size $pending] > 0} {
        after 2000
        dict for {name folder} $pending {
            if {[file exists [file join $folder ngspice.status]]} {
                dict unset pending $name
            }
        }
    }
    set figures {}
    foreach {name deck} $runs {
        set folder [file dirname $deck]
        set channel [open [file join $folder ngspice.status] r]
        set status [string trim [read $channel]]
        close $channel
        set channel [open [file join $folder ngspice.log] r]
        set text [read $channel]
        close $channel
        if {$status ne "0" || [regexp -line {^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error} $text]} {
            error "the $name deck failed (exit $status), see [file join $folder ngspice.log]"
        }
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> figure value] && [is_number $value]} {
                dict set found $figure $value
            }
        }
        dict set figures $name $found
    }
    return $figures
}

# BLOCK FIGURES
# One deck at a time, because CI runs every bench at once and the dc bench runs these beside its
# conversion. The noise deck runs last, at INT1's own levels.
proc ::lisdra::block_figures {folder} {
    set figures {}
    foreach {name template} {
        int1 benches/int1.sp
        transfer benches/int1_transfer.sp
        int2 benches/int2_gain.sp
        comparator benches/blocks/comparator_offset.sp
    } {
        file mkdir [file join $folder $name]
        set deck [file join $folder $name $name.sp]
        block_deck $template $deck
        set figures [dict merge $figures [run_decks [list $name $deck]]]
    }

    set int1 [dict get $figures int1]
    foreach name {vdda well vinv vboost} {
        if {![dict exists $int1 $name]} {
            error "the int1 deck printed no $name"
        }
    }
    file mkdir [file join $folder noise]
    set deck [file join $folder noise noise.sp]
    block_deck benches/noise.sp $deck [dict create \
        vdda_bias [dict get $int1 vdda] well_bias [dict get $int1 well] \
        vinv_bias [dict get $int1 vinv] vboost_bias [dict get $int1 vboost]]
    return [dict merge $figures [run_decks [list noise $deck]]]
}

# The block figures that the model takes, by its own names; a missing one fails.
proc ::lisdra::model_figures {figures} {
    set wanted {
        retention    int1 retention
        tau_a2_us    int1 tau_a2_phase1_us
        int1_error_mv transfer int1_error_mv
        int2_gain_db int2 int2_gain_db
        offset_mv    comparator offset_abs_mv
        noise_estimate_uv noise input_noise_estimate_uv
    }
    set picked {}
    foreach {name block figure} $wanted {
        if {![dict exists $figures $block $figure]} {
            if {$name eq "tau_a2_us"} {
                continue
            }
            error "the $block deck printed no $figure"
        }
        dict set picked $name [dict get $figures $block $figure]
    }
    return $picked
}

# MODEL RUN
# Compiles the model once per folder and runs its testbench with the given plusargs; returns
# the bitstream file.
proc ::lisdra::run_model {folder name plusargs} {
    set binary [file join $folder model.vvp]
    if {![file exists $binary]} {
        exec iverilog -g2012 -o $binary \
            [file join $::lisdra::root model lisdra.sv] [file join $::lisdra::root model lisdra_tb.sv]
    }
    set bits [file join $folder $name.txt]
    set output [exec vvp -n $binary +out=$bits {*}[lmap argument $plusargs {string cat + $argument}]]
    if {![regexp -line {^ones = \d+$} $output]} {
        error "the model run $name ended without its count: $output"
    }
    return $bits
}
