# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# Writes build/layout/int1.mag (with its device cells) and build/layout/int1.gds.

set root [pwd]
file mkdir build/layout
cd build/layout

# A stale int1.mag would be loaded below and drawn over, and a stale GDS would hide a failed run.
foreach old [glob -nocomplain *.mag int1.gds] {file delete $old}
random seed 1

# TRANSISTORS
# Each entry: model, finger width, length, fingers, net on the even strips (away from the
# channel), gate net, net on the odd strips (towards the channel), and options: "m" mirrors the
# wiring left to right, "top" draws a device with its gate contacts on top and no gate ring.
# A side and B side copies alternate (ABBA) wherever a pair must match.
set switches {
    {n 2   0.13 2 SAMPLEP P2B  VINP}
    {n 2   0.13 2 SAMPLEP P1B  VFBP}
    {n 1   0.13 1 Y1P     P2B  TRANSBOTP}
    {n 1   0.13 1 X2P     P1EB TRANSTOPP}
    {n 1   0.13 1 VINV    P1B  TRANSBOTP}
    {n 1   0.13 1 VINV    P2EB HOLDTOPP}
    {n 0.5 0.13 1 OUTP    P2B  SENSEBOTP}
    {n 0.5 0.13 1 VINV    P2EB SENSETOPP}
    {n 0.5 0.13 1 VINV    P1B  SENSEBOTP}
    {n 0.5 0.13 1 CMSUM   P1EB SENSETOPP}
    {n 0.5 2    4 VSS     CMSUM CONTROL}
    {n 0.15 0.3 1 VSS     CONTROL SINKGATE top}
    {n 0.5 0.13 1 CMSUM   P1EB SENSETOPN}
    {n 0.5 0.13 1 VINV    P1B  SENSEBOTN}
    {n 0.5 0.13 1 VINV    P2EB SENSETOPN}
    {n 0.5 0.13 1 OUTN    P2B  SENSEBOTN}
    {n 1   0.13 1 VINV    P2EB HOLDTOPN}
    {n 1   0.13 1 VINV    P1B  TRANSBOTN}
    {n 1   0.13 1 X2N     P1EB TRANSTOPN}
    {n 1   0.13 1 Y1N     P2B  TRANSBOTN}
    {n 2   0.13 2 SAMPLEN P1B  VFBN}
    {n 2   0.13 2 SAMPLEN P2B  VINN}
}
# The gate ring's metal1 runs beside every strip, so it is left off wherever X1 is a terminal.
# PMOS halves of the input and reference switches, in a well of their own on VREFP
set ref_pmos {
    {p 1   0.3  2 SAMPLEP P2BN VINP}
    {p 1   0.3  2 SAMPLEP P1BN VFBP}
    {p 1   0.3  2 SAMPLEN P1BN VFBN}
    {p 1   0.3  2 SAMPLEN P2BN VINN}
}
set a1_n_a {n 0.5 2 2 VSS X1P Y1P top}
set a1_n_b {n 0.5 2 2 VSS X1N Y1N {top m}}
set a1_p_a {p 10 0.3 2 VDDA X1P Y1P top}
set a1_p_b {p 10 0.3 2 VDDA X1N Y1N {top m}}
set q_a {p 5.3 0.13 2 Y1N X1P Y1N top}
set q_b {p 5.3 0.13 2 Y1P X1N Y1P {top m}}
set x1_switches {
    {n 0.5 0.13 1 X1P P2EB TRANSTOPP top}
    {n 0.5 0.13 1 X1P P1EB HOLDTOPP top}
    {n 0.15 0.13 1 X1P SINKGATE VSS top}
    {n 0.15 0.13 1 X1N SINKGATE VSS {top m}}
    {n 0.5 0.13 1 X1N P1EB HOLDTOPN {top m}}
    {n 0.5 0.13 1 X1N P2EB TRANSTOPN {top m}}
}
set a2_n_a {n 0.5 2 10 VSS X2P OUTP}
set a2_n_b {n 0.5 2 10 VSS X2N OUTN}
set a2_p_a {p 10 0.3 10 VDDA X2P OUTP}
set a2_p_b {p 10 0.3 10 VDDA X2N OUTN}
set a3_p {p 10 0.3 4 VDDA CMSUM CONTROL}
set a4_p {p 4 0.3 1 VDDA SINKGATE SINKGATE}
set qx_a {p 9.875 0.13 8 OUTN X2P OUTN}
set qx_b {p 9.875 0.13 8 OUTP X2N OUTP}

# Sections: row, kind, tap net, side of the tap's riser, devices. The sections of each row
# follow each other left to right. The first amplifier is a mirrored cluster in a row of its own
# between the channel and the capacitor array, right under the two Cs units, so X1P and X1N stay
# out of the channel and are short and alike: neutralization (VDDA well), A1's PMOS (WELL well),
# then A1's NMOS, the X1 switches and the two sinks at the middle. That row is drawn upside down,
# with its channel-side strips facing down, and X1 joins on a bus above it.
set a2_nmos {}
foreach step {1 2 3} {lappend a2_nmos $a2_n_a $a2_n_b $a2_n_b $a2_n_a}
set a2_pmos [list $a3_p $a4_p]
foreach step {1 2 3} {lappend a2_pmos $a2_p_a $a2_p_b $a2_p_b $a2_p_a}
set qx_pmos {}
foreach step {1 2} {lappend qx_pmos $qx_a $qx_b $qx_b $qx_a}
set cluster_middle [concat [list $a1_n_a] $x1_switches [list $a1_n_b]]
set sections [list \
    main n VSS left $switches \
    main p VREFP left $ref_pmos \
    upper p VDDA left [list $q_a] \
    upper p WELL left [list $a1_p_a] \
    upper n VSS both $cluster_middle \
    upper p WELL right [list $a1_p_b] \
    upper p VDDA right [list $q_b] \
    main n VSS left $a2_nmos \
    main p WELL left $a2_pmos \
    main p VDDA left $qx_pmos]
set middle_section 4

# CAPACITORS
# Unit of 80 fF. Each half is eleven columns of eight units, common centroid about its own
# centre for CF, CT, CH and CCM, with the Cs column on the axis side. Cs sits in the bottom row
# of that column, at the array's edge over A1. The N half is the P half mirrored about the
# array's axis.
set unit 7.25
set half_columns {CF CT CH CCM CF CF CCM CH CT CF CS}
set rows 8
array set plates {
    CCMP {X2P CONTROL}    CCMN {X2N CONTROL}
    SENSEP {SENSETOPP SENSEBOTP} SENSEN {SENSETOPN SENSEBOTN}
    CINT {CMSUM CONTROL}
    CFP {X2P OUTP}        CFN {X2N OUTN}
    CTP {TRANSTOPP TRANSBOTP} CTN {TRANSTOPN TRANSBOTN}
    CHP {HOLDTOPP Y1P}    CHN {HOLDTOPN Y1N}
    CSP {X1P SAMPLEP}     CSN {X1N SAMPLEN}
}

# The common-mode sense and integrating units, a matched row of their own beside the array
set sense_columns {DUMMY SENSEP CINT SENSEN DUMMY}

# PORTS AND ROUTING CHANNEL
set ports {VINP VINN VFBP VFBN OUTP OUTN VINV VDDA VSS P1B P2B P1EB P2EB P1BN P2BN VREFP WELL}
set inner {X1P X1N Y1P Y1N X2P X2N SAMPLEP SAMPLEN TRANSTOPP TRANSTOPN TRANSBOTP TRANSBOTN
    HOLDTOPP HOLDTOPN SENSETOPP SENSETOPN SENSEBOTP SENSEBOTN CMSUM CONTROL SINKGATE}

# Track order, from the transistor row up. The amplifier row sits over A2's NMOS, whose nets all
# lie at or below VSS, while the amplifier row's nets lie at or above it, so risers from above
# and below never meet. OUT and X2 are ordered P and N about the middle, as are the plates that
# switch onto X1 about Y1, so that each side couples alike. Those plates are also kept away from
# the clocks. SINKGATE rises from the amplifier row as well, so it lies above VSS, between the
# two supplies.
set tracks {VINP VINN VFBP VFBN SAMPLEP SAMPLEN TRANSBOTP TRANSBOTN SENSETOPP SENSETOPN
    SENSEBOTP SENSEBOTN CMSUM CONTROL P1B P2B P1BN P2BN VREFP VINV {} OUTP {} X2P X2N {} OUTN
    VSS P1EB P2EB VDDA SINKGATE WELL TRANSTOPP HOLDTOPP Y1P Y1N HOLDTOPN TRANSTOPN}
set track_pitch 1.2
set channel_y 9.0

# GEOMETRY HELPERS
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Mirroring of a device's wiring about its own centre, and the row's centre line and direction
set flip_centre 0.0
set flip_sign 1
set row_y 0.0
set row_sign 1
proc fx {x} {
    global flip_centre flip_sign
    return [expr {$flip_centre + $flip_sign * ($x - $flip_centre)}]
}

proc fy {y} {
    global row_y row_sign
    return [expr {$row_y + $row_sign * $y}]
}

proc frect {layer x1 y1 x2 y2} {
    rect $layer [fx $x1] [fy $y1] [fx $x2] [fy $y2]
}

# Stack of square pads and cuts from metal $lower to metal $upper (1 to 5).
proc stack {x y lower upper} {
    for {set level $lower} {$level <= $upper} {incr level} {
        rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        if {$level < $upper} {
            rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# Each track runs only over the span of the risers and lines that land on it.
proc land {net x} {
    global span
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc track_y {net} {
    global track channel_y track_pitch x1_bus_y
    if {$net in {X1P X1N}} {return $x1_bus_y}
    return [expr {$channel_y + $track($net) * $track_pitch}]
}

# Vertical metal3 from y to the net's track (or X1's bus), with its via onto it.
proc riser {x y net} {
    global risers
    set top [track_y $net]
    land $net $x
    lappend risers [list $x $net]
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
    stack $x $top 3 4
}

# Fingers narrower than the diffusion contact (0.16 um and its two 0.07 um surrounds) get
# dogbone contacts, which the generator puts 0.03 um further from the gate.
proc narrow {w} {
    return [expr {$w < 0.3}]
}

proc finger_pitch {w l} {
    return [expr {$l + ([narrow $w] ? 0.44 : 0.38)}]
}

# Gate edge to the centre of its contact. The generator centres a cell on its bounding box, so a
# top contact sits (w + reach) / 2 + 0.015 um above the origin.
proc gate_reach {w} {
    return [expr {[narrow $w] ? 0.3 : 0.22}]
}

set cells [dict create]
proc device {model w l nf style} {
    global cells
    set key "$model $w $l $nf $style"
    if {![dict exists $cells $key]} {
        if {$style eq "top"} {
            set gates {conn_gates 1 gate_ring 0 topc 1 botc 0}
        } else {
            set gates {conn_gates 1 gate_ring 1}
        }
        # On a narrow finger the generator leaves a long gate's contact 0.12 um from the drain's
        # Metal1 and adds 0.075 um to a short one, so both are asked for at 0.3 um.
        if {[narrow $w]} {
            lappend gates gate_to_polycont [expr {$l < 0.3 ? 0.225 : 0.3}]
        }
        set name [magic::gencell_makecell sg13g2::sg13_lv_${model}mos w $w l $l nf $nf \
            guard 0 {*}$gates viagate 0]
        dict set cells $key $name
    }
    return [dict get $cells $key]
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc ring_of {entry} {
    lassign $entry model w l nf
    return [expr {$nf * [finger_pitch $w $l] / 2.0 + 0.49}]
}

# Width of a device's footprint in the row
proc footprint {entry} {
    return [expr {2 * [ring_of $entry] + 2.5}]
}

# One transistor at x0 (left edge of its footprint), centred on the row's line, with its comb and
# risers. Returns the x where the next footprint may start. A mirrored device has the same
# footprint with its gate on the right and its even bus running out to the left.
proc transistor {x0 entry} {
    global flip_centre flip_sign row_sign
    lassign $entry model w l nf even gate odd options
    set mirror [expr {"m" in $options}]
    set style [expr {"top" in $options ? "top" : "ring"}]
    set pitch [finger_pitch $w $l]
    set half [expr {$nf * $pitch / 2.0}]
    set ring [ring_of $entry]
    if {$mirror} {
        set x [grid [expr {$x0 + $ring + 1.65}]]
        set flip_sign -1
    } else {
        set x [grid [expr {$x0 + $ring + 0.85}]]
        set flip_sign 1
    }
    set flip_centre $x
    place [device $model $w $l $nf $style] $x [fy 0]

    set bar_top [expr {$w / 2.0 + 0.30}]
    set odd_bus [expr {$bar_top + 0.4}]
    set even_bus [expr {-$bar_top - 0.7}]

    # Gate, from the left side of the gate ring or from the top contact, which stays on top
    # when the row is upside down.
    set gx [expr {$x - $ring - 0.6}]
    if {$style eq "top"} {
        set gy [expr {$row_sign * (($w + [gate_reach $w]) / 2.0 + 0.015)}]
        frect metal1 [expr {$gx - 0.25}] [expr {$gy - 0.08}] $x [expr {$gy + 0.08}]
    } else {
        set gy 0
        frect metal1 [expr {$gx - 0.25}] -0.25 [expr {$x - $ring + 0.05}] 0.25
    }
    stack [fx $gx] [fy $gy] 1 3
    riser [fx $gx] [fy $gy] $gate

    # A narrow finger's contact pads are under Metal1's minimum area, so they grow away from
    # the gate contact.
    if {[narrow $w]} {
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [fx [expr {$x - $half + $k * $pitch}]]
            rect metal1 [expr {$sx - 0.15}] [expr {[fy 0] - 0.36}] [expr {$sx + 0.15}] [expr {[fy 0] - 0.03}]
        }
    }

    # odd strips up to their bus, and the even ones too when both are the same net
    set joined [expr {$even eq $odd && $style eq "top"}]
    set step [expr {$joined ? 1 : 2}]
    set k0 [expr {$joined ? 0 : 1}]
    for {set k $k0} {$k <= $nf} {incr k $step} {
        set sx [expr {$x - $half + $k * $pitch}]
        frect metal2 [expr {$sx - 0.1}] 0 [expr {$sx + 0.1}] [expr {$odd_bus + 0.3}]
    }
    set first [expr {$x - $half + $k0 * $pitch}]
    set last [expr {$x - $half + (($nf - 1) / 2 * 2 + 1) * $pitch}]
    set ox [expr {$x - $half + (($nf - 1) / 4 * 2 + 1) * $pitch}]
    if {$joined} {
        set last [expr {$x + $half}]
        set ox [expr {$x + $half + 0.35}]
    }
    frect metal2 [expr {$first - 0.1}] $odd_bus [expr {$last + 0.1}] [expr {$odd_bus + 0.3}]
    stack [fx $ox] [fy [expr {$odd_bus + 0.15}]] 2 3
    riser [fx $ox] [fy [expr {$odd_bus + 0.15}]] $odd

    # even strips down to their bus, which runs out to the right of the gate ring
    if {!$joined} {
        for {set k 0} {$k <= $nf} {incr k 2} {
            set sx [expr {$x - $half + $k * $pitch}]
            frect metal2 [expr {$sx - 0.1}] [expr {$even_bus - 0.3}] [expr {$sx + 0.1}] 0
        }
        set ex [expr {$x + $ring + 0.6}]
        frect metal2 [expr {$x - $half - 0.1}] [expr {$even_bus - 0.3}] [expr {$ex + 0.25}] $even_bus
        stack [fx $ex] [fy [expr {$even_bus - 0.15}]] 2 3
        riser [fx $ex] [fy [expr {$even_bus - 0.15}]] $even
    }

    set flip_sign 1
    if {$mirror} {return [expr {$x + $ring + 0.85}]}
    return [expr {$x + $ring + 1.65}]
}

# Substrate or well tap strip under a section, tied to its supply at one or both ends.
proc tap {kind x1 x2 net side} {
    global row_y
    set y [expr {$row_y - 8.0}]
    rect ${kind}sd [expr {$x1 + 0.6}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ${kind}sc [expr {$x1 + 0.7}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    set ends {}
    set left [expr {$x1 + 0.1}]
    set right $x2
    if {$side ne "right"} {lappend ends [expr {$x1 + 0.25}]}
    if {$side ne "left"} {
        lappend ends [expr {$x2 + 1.75}]
        set right [expr {$x2 + 1.9}]
    }
    rect metal1 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    foreach x $ends {
        stack $x $y 1 3
        riser $x $y $net
    }
}

proc section_width {entries} {
    set width 4.0
    foreach entry $entries {set width [expr {$width + [footprint $entry]}]}
    return $width
}

# BUILD
load int1 -silent
set nets [concat $ports $inner]
set index 0
foreach net $tracks {
    if {$net ne ""} {set track($net) $index}
    incr index
}
set channel_top [expr {$channel_y + ($index - 1) * $track_pitch}]
set upper_y [expr {$channel_top + 9.0}]
set x1_bus_y [expr {$upper_y + 7.0}]

# The amplifier row's short NMOS sit high, next to X1's bus, for short X1 risers.
set nmos_lift 4.5
set risers {}

# array geometry, needed to put the row under it
set cap [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
set plate [expr {$unit / 2.0 + 0.6}]
set gap 3.4
set axis_gap 5.0
set pitch_x [expr {2 * $plate + $gap}]
set pitch_y [expr {2 * $plate + 0.6}]
set array_y [expr {$x1_bus_y + 7.0}]
set halfway [expr {[llength $half_columns] + 1}]
set half_width [expr {$axis_gap / 2.0 + $halfway * $pitch_x - $gap}]

# The amplifier row starts over A2's NMOS, after both switch sections, and far enough right for the array's
# axis to sit over its middle section.
set offset 1.0
set main_start 2.0
set number 0
foreach {row kind net side entries} $sections {
    if {$number < $middle_section && $row eq "upper"} {
        set offset [expr {$offset + [section_width $entries]}]
    }
    if {$number == $middle_section} {
        set offset [expr {$offset + ([section_width $entries] - 4.0) / 2.0}]
    }
    if {$number <= 1} {set main_start [expr {$main_start + [section_width $entries]}]}
    incr number
}
set cursor(main) 2.0
set cursor(upper) [expr {max($main_start, $half_width + 2.0 - $offset)}]

# transistor rows
set number 0
foreach {row kind net side entries} $sections {
    set row_y [expr {$row eq "upper" ? $upper_y : 0.0}]
    set row_sign [expr {$row eq "upper" ? -1 : 1}]
    if {$row eq "upper" && $kind eq "n"} {set row_y [expr {$row_y + $nmos_lift}]}
    set start $cursor($row)
    set x [expr {$start + 1.0}]
    foreach entry $entries {set x [transistor $x $entry]}
    if {$number == $middle_section} {set axis [expr {($start + 1.0 + $x) / 2.0}]}
    tap [expr {$kind eq "n" ? "p" : "n"}] $start [expr {$x - 1.0}] $net $side
    if {$kind eq "p"} {
        rect nwell [expr {$start - 0.5}] [expr {$row_y - 8.8}] [expr {$x + 0.5}] [expr {$row_y + 6.6}]
    }
    set cursor($row) [expr {$x + 3.0}]
    incr number
}
set row_y 0.0
set row_sign 1

# Column list: dummy, P half, N half mirrored, dummy; x centres with the wider gap on the axis.
set columns [list DUMMY]
foreach name $half_columns {lappend columns ${name}P}
foreach name [lreverse $half_columns] {lappend columns ${name}N}
lappend columns DUMMY
set xs {}
for {set c 0} {$c < [llength $columns]} {incr c} {
    if {$c < $halfway} {
        lappend xs [expr {$axis - $axis_gap / 2.0 - $plate - ($halfway - 1 - $c) * $pitch_x}]
    } else {
        lappend xs [expr {$axis + $axis_gap / 2.0 + $plate + ($c - $halfway) * $pitch_x}]
    }
}
set array_right [expr {[lindex $xs end] + $plate}]

proc unit_y {row} {
    global array_y plate pitch_y
    return [expr {$array_y + $plate + $row * $pitch_y}]
}

# Join a column's units from row r1 to r2: bottom plates by metal5, top plates by TopMetal1.
proc join_column {cx r1 r2} {
    global plate
    if {$r2 <= $r1} return
    rect metal5 [expr {$cx - $plate}] [unit_y $r1] [expr {$cx + $plate}] [unit_y $r2]
    rect metal6 [expr {$cx - 1.0}] [unit_y $r1] [expr {$cx + 1.0}] [unit_y $r2]
}

# Join a column's top dummy to the column on its left.
proc join_top {x_left cx top_row} {
    global plate
    set y [unit_y $top_row]
    rect metal5 $x_left [expr {$y - $plate}] $cx [expr {$y + $plate}]
    rect metal6 $x_left [expr {$y - 1.0}] $cx [expr {$y + 1.0}]
}

# Tie a dummy (or a joined dummy group) to VSS from below the bottom row: TopVia1 well clear of
# the MIM contact, then metal5 down to the VSS track.
proc tie_below {cx} {
    global plate
    set bottom [expr {[unit_y 0] - $plate}]
    rect metal6 [expr {$cx - 1.0}] [unit_y 0] [expr {$cx + 1.0}] [expr {$bottom - 2.4}]
    rect metal5 [expr {$cx - 1.0}] [expr {$bottom - 3.0}] [expr {$cx + 1.0}] $bottom
    rect via5 [expr {$cx - 0.31}] [expr {$bottom - 1.9}] [expr {$cx + 0.31}] [expr {$bottom - 1.28}]
    set vss [track_y VSS]
    land VSS $cx
    rect metal5 [expr {$cx - 0.5}] $vss [expr {$cx + 0.5}] [expr {$bottom - 2.0}]
    rect metal4 [expr {$cx - 0.5}] [expr {$vss - 0.25}] [expr {$cx + 0.5}] [expr {$vss + 0.25}]
    rect via4 [expr {$cx - 0.15}] [expr {$vss - 0.15}] [expr {$cx + 0.15}] [expr {$vss + 0.15}]
}

# Bottom plate of the unit at (cx, row) out along metal5 to bx, then down to its track.
proc bottom_line {cx row bx net} {
    set y [unit_y $row]
    set by [track_y $net]
    land $net $bx
    rect metal5 [expr {min($cx, $bx) - 0.5}] [expr {$y - 1.0}] [expr {max($cx, $bx) + 0.5}] [expr {$y + 1.0}]
    rect metal5 [expr {$bx - 0.5}] $by [expr {$bx + 0.5}] [expr {$y + 1.0}]
    rect metal4 [expr {$bx - 0.5}] [expr {$by - 0.25}] [expr {$bx + 0.5}] [expr {$by + 0.25}]
    rect via4 [expr {$bx - 0.15}] [expr {$by - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]
}

# A column's plates leave by its gaps: top plate in TopMetal1 on the outer side for the P half
# and the axis side for the N half, bottom plate in metal5 on the other side.
proc column_lines {cx side row top bottom} {
    global plate gap
    set y [unit_y $row]
    set tx [expr {$cx + $side * ($plate + $gap / 2.0)}]
    set bx [expr {$cx - $side * ($plate + $gap / 2.0)}]
    set low [expr {[unit_y 0] - $plate - 4.0}]

    # top plate
    rect metal6 [expr {min($cx, $tx) - 0.82}] [expr {$y - 0.82}] [expr {max($cx, $tx) + 0.82}] [expr {$y + 0.82}]
    rect metal6 [expr {$tx - 0.82}] $low [expr {$tx + 0.82}] [expr {$y + 0.82}]
    set jx [expr {$tx - $side * 2.0}]
    set ty [track_y $top]
    land $top $jx
    rect metal6 [expr {min($tx, $jx) - 0.82}] [expr {$low - 1.64}] [expr {max($tx, $jx) + 0.82}] $low
    rect metal6 [expr {$jx - 0.82}] [expr {$ty + 0.3}] [expr {$jx + 0.82}] $low
    rect metal5 [expr {$jx - 0.5}] $ty [expr {$jx + 0.5}] [expr {$ty + 1.6}]
    rect via5 [expr {$jx - 0.31}] [expr {$ty + 0.9}] [expr {$jx + 0.31}] [expr {$ty + 1.52}]
    rect metal4 [expr {$jx - 0.5}] [expr {$ty - 0.25}] [expr {$jx + 0.5}] [expr {$ty + 0.25}]
    rect via4 [expr {$jx - 0.15}] [expr {$ty - 0.15}] [expr {$jx + 0.15}] [expr {$ty + 0.15}]

    bottom_line $cx $row $bx $bottom
}

# Cs's top plate drops straight out of the array's bottom edge onto its X1 bus: TopMetal1,
# TopVia1 on a metal5 pad kept clear of the bottom plate, then metal3. It joins an X1 riser of
# the row when one lies under the pad.
proc drop_x1 {cx net} {
    global plate risers
    set x $cx
    foreach item $risers {
        lassign $item rx rnet
        if {$rnet eq $net && abs($rx - $cx) < 0.8} {set x $rx}
    }
    set bottom [expr {[unit_y 0] - $plate}]
    rect metal6 [expr {$cx - 1.0}] [unit_y 0] [expr {$cx + 1.0}] [expr {$bottom - 2.4}]
    rect metal5 [expr {$cx - 1.0}] [expr {$bottom - 3.0}] [expr {$cx + 1.0}] [expr {$bottom - 0.8}]
    rect via5 [expr {$cx - 0.31}] [expr {$bottom - 1.9}] [expr {$cx + 0.31}] [expr {$bottom - 1.28}]
    set y [expr {$bottom - 2.5}]
    stack $x $y 3 5
    set ty [track_y $net]
    land $net $x
    rect metal3 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y
    stack $x $ty 3 4
}

# capacitor array
set top_row [expr {$rows + 1}]
set last [expr {[llength $columns] - 1}]
for {set c 0} {$c <= $last} {incr c} {
    set cx [lindex $xs $c]
    set kind [lindex $columns $c]
    for {set row 0} {$row <= $top_row} {incr row} {place $cap $cx [unit_y $row]}

    if {$kind eq "DUMMY"} {
        join_column $cx 0 $top_row
        tie_below $cx
        continue
    }
    join_top [lindex $xs [expr {$c - 1}]] $cx $top_row
    if {$c == $last - 1} {join_top $cx [lindex $xs $last] $top_row}
    lassign $plates($kind) top bottom
    set side [expr {$c < $halfway ? -1 : 1}]
    if {[string match CS* $kind]} {
        join_column $cx 1 $top_row
        drop_x1 $cx $top
        bottom_line $cx 0 [expr {$cx - $side * ($plate + 1.2)}] $bottom
    } else {
        join_column $cx 1 $rows
        tie_below $cx
        column_lines $cx $side 1 $top $bottom
    }
}

# sense row: one active row between dummy rows, wired like the P half
set sense_left [expr {$array_right + 6.0 + $plate}]
set sense_last [expr {[llength $sense_columns] - 1}]
for {set c 0} {$c <= $sense_last} {incr c} {
    set cx [expr {$sense_left + $c * $pitch_x}]
    set kind [lindex $sense_columns $c]
    for {set row 0} {$row <= 2} {incr row} {place $cap $cx [unit_y $row]}
    if {$kind eq "DUMMY"} {
        join_column $cx 0 2
        tie_below $cx
        continue
    }
    join_top [expr {$cx - $pitch_x}] $cx 2
    if {$c == $sense_last - 1} {join_top $cx [expr {$cx + $pitch_x}] 2}
    tie_below $cx
    lassign $plates($kind) top bottom
    column_lines $cx -1 1 $top $bottom
}

# channel tracks, ports and net labels
foreach net $ports {land $net 0}
foreach net $nets {
    set y [track_y $net]
    lassign $span($net) low high
    rect metal4 [expr {$low - 0.5}] [expr {$y - 0.25}] [expr {$high + 0.5}] [expr {$y + 0.25}]
}
set number 1
foreach net $ports {
    set y [track_y $net]
    box values 0um [expr {$y - 0.2}]um 1um [expr {$y + 0.2}]um
    label $net c metal4
    port make $number
    incr number
}
foreach net $inner {
    set y [track_y $net]
    set x [lindex $span($net) 0]
    box values [expr {$x - 0.5}]um [expr {$y - 0.2}]um [expr {$x + 0.5}]um [expr {$y + 0.2}]um
    label $net c metal4
}

select top cell
puts "int1 bounding box (um): [box values]"
writeall force
gds write int1.gds
cd $root
quit -noprompt
