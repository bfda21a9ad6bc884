# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# Writes build/layout/int1.mag (with its device cells) and build/layout/int1.gds.

set root [pwd]
file mkdir build/layout
cd build/layout
random seed 1

# TRANSISTORS
# One row, left to right. Each entry: model, finger width, length, fingers, net on the even
# strips (away from the channel), gate net, net on the odd strips (towards the channel).
# A side and B side copies alternate (ABBA) wherever a pair must match.
set switches {
    {n 1   0.13 1 SAMPLEP P2B  VINP}
    {n 1   0.13 1 SAMPLEP P1B  VFBP}
    {n 0.5 0.13 1 X1P     P2EB TRANSTOPP}
    {n 1   0.13 1 Y1P     P2B  TRANSBOTP}
    {n 1   0.13 1 X2P     P1EB TRANSTOPP}
    {n 1   0.13 1 VINV    P1B  TRANSBOTP}
    {n 1   0.13 1 VINV    P2EB HOLDTOPP}
    {n 0.5 0.13 1 X1P     P1EB HOLDTOPP}
    {n 0.5 0.13 1 X1N     P1EB HOLDTOPN}
    {n 1   0.13 1 VINV    P2EB HOLDTOPN}
    {n 1   0.13 1 VINV    P1B  TRANSBOTN}
    {n 1   0.13 1 X2N     P1EB TRANSTOPN}
    {n 1   0.13 1 Y1N     P2B  TRANSBOTN}
    {n 0.5 0.13 1 X1N     P2EB TRANSTOPN}
    {n 1   0.13 1 SAMPLEN P1B  VFBN}
    {n 1   0.13 1 SAMPLEN P2B  VINN}
}
set a1_n_a {n 0.5 2 1 VSS X1P Y1P}
set a1_n_b {n 0.5 2 1 VSS X1N Y1N}
set a2_n_a {n 0.5 2 10 VSS X2P OUTP}
set a2_n_b {n 0.5 2 10 VSS X2N OUTN}
set a1_p_a {p 10 0.3 1 VDDA X1P Y1P}
set a1_p_b {p 10 0.3 1 VDDA X1N Y1N}
set q_a {p 5.3 0.13 1 Y1N X1P Y1N}
set q_b {p 5.3 0.13 1 Y1P X1N Y1P}
set a2_p_a {p 10 0.3 10 VDDA X2P OUTP}
set a2_p_b {p 10 0.3 10 VDDA X2N OUTN}
set qx_a {p 9.875 0.13 8 OUTN X2P OUTN}
set qx_b {p 9.875 0.13 8 OUTP X2N OUTP}

# Sections of the row, each on its own tap strip. A1 and its neutralization sit beside the X1
# switches to keep X1 short.
set a1_nmos [list $a1_n_a $a1_n_b $a1_n_b $a1_n_a]
set a1_pmos [list $a1_p_a $a1_p_b $a1_p_b $a1_p_a $q_a $q_b $q_b $q_a]
set a2_nmos {}
foreach step {1 2 3} {lappend a2_nmos $a2_n_a $a2_n_b $a2_n_b $a2_n_a}
set a2_pmos {}
foreach step {1 2 3} {lappend a2_pmos $a2_p_a $a2_p_b $a2_p_b $a2_p_a}
foreach step {1 2} {lappend a2_pmos $qx_a $qx_b $qx_b $qx_a}
set sections [list \
    n [concat $switches $a1_nmos] \
    p $a1_pmos \
    n $a2_nmos \
    p $a2_pmos]

# CAPACITORS
# Unit of 80 fF. Each half is nine columns of eight units about its own centre column, which
# holds Cs in its middle row. The N half is the P half mirrored about the array's axis.
set unit 7.25
set half_columns {CF CT CH CF CS CF CH CT CF}
set rows 8
set cs_row 4
array set plates {
    CFP {X2P OUTP}        CFN {X2N OUTN}
    CTP {TRANSTOPP TRANSBOTP} CTN {TRANSTOPN TRANSBOTN}
    CHP {HOLDTOPP Y1P}    CHN {HOLDTOPN Y1N}
    CSP {X1P SAMPLEP}     CSN {X1N SAMPLEN}
}

# PORTS AND ROUTING CHANNEL
set ports {VINP VINN VFBP VFBN OUTP OUTN VINV VDDA VSS P1B P2B P1EB P2EB}
set inner {X1P X1N Y1P Y1N X2P X2N SAMPLEP SAMPLEN TRANSTOPP TRANSTOPN TRANSBOTP TRANSBOTN
    HOLDTOPP HOLDTOPN}

# Track order, from the transistor row up. X1 sits between quiet tracks, because its capacitance
# to ground and to Y1 divides the integrator's gain.
set tracks {P1B P2B P1EB P2EB VINP VINN VFBP VFBN SAMPLEP SAMPLEN TRANSBOTP TRANSBOTN OUTP OUTN
    Y1P Y1N HOLDTOPP HOLDTOPN TRANSTOPP TRANSTOPN X2P X2N VDDA X1N VINV X1P VSS}
set track_pitch 1.2
set channel_y 9.0

# GEOMETRY HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Stack of square pads and cuts from metal $lower to metal $upper (1 to 4).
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
    global track channel_y track_pitch
    return [expr {$channel_y + $track($net) * $track_pitch}]
}

# Vertical metal3 from y to the net's track, with its via onto the track.
proc riser {x y net} {
    set top [track_y $net]
    land $net $x
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
    stack $x $top 3 4
}

set cells [dict create]
proc device {model w l nf} {
    global cells
    set key "$model $w $l $nf"
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sg13g2::sg13_lv_${model}mos w $w l $l nf $nf \
            guard 0 conn_gates 1 gate_ring 1 viagate 0]
        dict set cells $key $name
    }
    return [dict get $cells $key]
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

# One transistor at x0 (left edge of its footprint), centred on y = 0, with its comb and risers.
# Returns the x where the next footprint may start.
proc transistor {x0 entry} {
    lassign $entry model w l nf even gate odd
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set ring [expr {$half + 0.49}]
    set x [grid [expr {$x0 + $ring + 0.85}]]
    place [device $model $w $l $nf] $x 0

    set strip_top [expr {$w / 2.0 - 0.03}]
    set bar_top [expr {$w / 2.0 + 0.30}]
    set odd_bus [expr {$bar_top + 0.4}]
    set even_bus [expr {-$bar_top - 0.7}]

    # gate, from the left side of the gate ring
    set gx [expr {$x - $ring - 0.6}]
    rect metal1 [expr {$gx - 0.25}] -0.25 [expr {$x - $ring + 0.05}] 0.25
    stack $gx 0 1 3
    riser $gx 0 $gate

    # odd strips up to their bus
    for {set k 1} {$k <= $nf} {incr k 2} {
        set sx [expr {$x - $half + $k * $pitch}]
        rect metal2 [expr {$sx - 0.1}] 0 [expr {$sx + 0.1}] [expr {$odd_bus + 0.3}]
    }
    set first [expr {$x - $half + $pitch}]
    set last [expr {$x - $half + (($nf - 1) / 2 * 2 + 1) * $pitch}]
    rect metal2 [expr {$first - 0.1}] $odd_bus [expr {$last + 0.1}] [expr {$odd_bus + 0.3}]
    set ox [expr {$x - $half + (($nf - 1) / 4 * 2 + 1) * $pitch}]
    stack $ox [expr {$odd_bus + 0.15}] 2 3
    riser $ox [expr {$odd_bus + 0.15}] $odd

    # even strips down to their bus, which runs out to the right of the gate ring
    for {set k 0} {$k <= $nf} {incr k 2} {
        set sx [expr {$x - $half + $k * $pitch}]
        rect metal2 [expr {$sx - 0.1}] [expr {$even_bus - 0.3}] [expr {$sx + 0.1}] 0
    }
    set ex [expr {$x + $ring + 0.6}]
    rect metal2 [expr {$x - $half - 0.1}] [expr {$even_bus - 0.3}] [expr {$ex + 0.25}] $even_bus
    stack $ex [expr {$even_bus - 0.15}] 2 3
    riser $ex [expr {$even_bus - 0.15}] $even

    return [expr {$ex + 0.25 + 0.8}]
}

# Substrate or well tap strip under a section, tied to its supply at the section's left end.
proc tap {kind x1 x2 net} {
    set y -8.0
    rect ${kind}sd [expr {$x1 + 0.6}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ${kind}sc [expr {$x1 + 0.7}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    stack [expr {$x1 + 0.25}] $y 1 3
    riser [expr {$x1 + 0.25}] $y $net
}

# BUILD
load int1 -silent
set nets [concat $ports $inner]
set index 0
foreach net $tracks {set track($net) $index; incr index}
set channel_top [expr {$channel_y + ($index - 1) * $track_pitch}]

# transistor row
set x 2.0
foreach {kind entries} $sections {
    set start $x
    set x [expr {$start + 1.0}]
    foreach entry $entries {set x [transistor $x $entry]}
    if {$kind eq "n"} {
        tap p $start [expr {$x - 1.0}] VSS
    } else {
        tap n $start [expr {$x - 1.0}] VDDA
        rect nwell [expr {$start - 0.5}] -8.8 [expr {$x + 0.5}] 6.6
    }
    set x [expr {$x + 3.0}]
}
set width $x

# capacitor array
set cap [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
set plate [expr {$unit / 2.0 + 0.6}]
set contact [expr {$unit / 2.0 - 0.2}]
set gap 3.4
set axis_gap 5.0
set pitch_x [expr {2 * $plate + $gap}]
set pitch_y [expr {2 * $plate + 0.6}]
set array_y [expr {$channel_top + 8.0}]

# Column list: dummy, P half, N half mirrored, dummy; x centres with the wider gap on the axis.
set columns [list DUMMY]
foreach name $half_columns {lappend columns ${name}P}
foreach name [lreverse $half_columns] {lappend columns ${name}N}
lappend columns DUMMY
set halfway [expr {[llength $half_columns] + 1}]
set xs {}
set cx [expr {2.0 + $plate}]
for {set c 0} {$c < [llength $columns]} {incr c} {
    if {$c == $halfway} {set cx [expr {$cx + $axis_gap - $gap}]}
    lappend xs $cx
    set cx [expr {$cx + $pitch_x}]
}
set array_right [expr {$cx - $pitch_x + $plate}]
if {$array_right + 2.0 > $width} {set width [expr {$array_right + 2.0}]}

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

# A column's plates leave by its gaps: top plate in TopMetal1 on the axis side for the N half and
# the outer side for the P half, bottom plate in metal5 on the other side.
proc column_lines {c cx row top bottom} {
    global plate gap axis_gap halfway xs pitch_x
    set y [unit_y $row]
    set side [expr {$c < $halfway ? -1 : 1}]
    set tx [expr {$cx + $side * ($plate + $gap / 2.0)}]
    if {$c == $halfway - 1} {
        set bx [expr {$cx + $plate + 1.2}]
    } elseif {$c == $halfway} {
        set bx [expr {$cx - $plate - 1.2}]
    } else {
        set bx [expr {$cx - $side * ($plate + $gap / 2.0)}]
    }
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

    # bottom plate
    set by [track_y $bottom]
    land $bottom $bx
    rect metal5 [expr {min($cx, $bx) - 0.5}] [expr {$y - 1.0}] [expr {max($cx, $bx) + 0.5}] [expr {$y + 1.0}]
    rect metal5 [expr {$bx - 0.5}] $by [expr {$bx + 0.5}] [expr {$y + 1.0}]
    rect metal4 [expr {$bx - 0.5}] [expr {$by - 0.25}] [expr {$bx + 0.5}] [expr {$by + 0.25}]
    rect via4 [expr {$bx - 0.15}] [expr {$by - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]
}

set last [expr {[llength $columns] - 1}]
for {set c 0} {$c <= $last} {incr c} {
    set cx [lindex $xs $c]
    set kind [lindex $columns $c]
    for {set row 0} {$row <= $rows + 1} {incr row} {place $cap $cx [unit_y $row]}

    if {$kind eq "DUMMY"} {
        join_column $cx 0 [expr {$rows + 1}]
        tie_below $cx
        continue
    }
    # top dummy row, joined across to the dummy columns
    set top_row [expr {$rows + 1}]
    rect metal5 [expr {[lindex $xs [expr {$c - 1}]]}] [expr {[unit_y $top_row] - $plate}] $cx [expr {[unit_y $top_row] + $plate}]
    rect metal6 [expr {[lindex $xs [expr {$c - 1}]]}] [expr {[unit_y $top_row] - 1.0}] $cx [expr {[unit_y $top_row] + 1.0}]
    if {$c == $last - 1} {
        rect metal5 $cx [expr {[unit_y $top_row] - $plate}] [lindex $xs $last] [expr {[unit_y $top_row] + $plate}]
        rect metal6 $cx [expr {[unit_y $top_row] - 1.0}] [lindex $xs $last] [expr {[unit_y $top_row] + 1.0}]
    }
    lassign $plates($kind) top bottom
    if {[string match CS* $kind]} {
        join_column $cx 0 [expr {$cs_row - 1}]
        tie_below $cx
        join_column $cx [expr {$cs_row + 1}] $top_row
        column_lines $c $cx $cs_row $top $bottom
    } else {
        join_column $cx 1 $rows
        tie_below $cx
        column_lines $c $cx 1 $top $bottom
    }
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
