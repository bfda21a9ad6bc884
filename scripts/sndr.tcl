namespace eval ::lisdra {}
source [file join [file dirname [file normalize [info script]]] number.tcl]

# Reads count samples of '1' (+1) and '0' (-1), one a clock cycle. Newlines are skipped.
proc ::lisdra::read_bitstream {path count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "sample count must be a positive integer, got '$count'"
    }
    if {![file isfile $path]} {
        error "bitstream file '$path' does not exist"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel

    if {[regexp -indices {[^01\n]} $text where]} {
        set index [lindex $where 0]
        set line [expr {[regexp -all \n [string range $text 0 $index]] + 1}]
        set shown [string map {\r \\r \t \\t} [string index $text $index]]
        error "bitstream '$path' holds '$shown' at byte $index (line $line), not 0, 1 or a newline"
    }
    set bits [string map {\n {}} $text]
    set length [string length $bits]
    if {$length != $count} {
        error "bitstream '$path' holds $length samples, expected $count"
    }
    lmap bit [split $bits {}] {expr {$bit eq "1" ? 1 : -1}}
}

# Periodic Hann window of n points, as used ahead of a DFT.
proc ::lisdra::hann {n} {
    set scale [expr {2.0 * acos(-1) / $n}]
    set window {}
    for {set k 0} {$k < $n} {incr k} {
        lappend window [expr {0.5 - 0.5 * cos($scale * $k)}]
    }
    return $window
}

proc ::lisdra::is_power_of_two {n} {
    expr {[string is integer -strict $n] && $n >= 1 && ($n & ($n - 1)) == 0}
}

# Forward DFT, X[k] = sum x[n] exp(-2 pi i k n / N), radix-2 in place after a bit-reversed copy.
# Returns {real imaginary}. An empty imaginary part is taken as zeros.
proc ::lisdra::fft {real {imaginary {}}} {
    set n [llength $real]
    if {![is_power_of_two $n]} {
        error "FFT length must be a power of two, got $n"
    }
    if {$imaginary eq {}} {
        set imaginary [lrepeat $n 0.0]
    } elseif {[llength $imaginary] != $n} {
        error "imaginary part holds [llength $imaginary] values, real part $n"
    }

    # BIT-REVERSED ORDER
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    set reversed 0
    for {set k 0} {$k < $n} {incr k} {
        lset re $reversed [expr {double([lindex $real $k])}]
        lset im $reversed [expr {double([lindex $imaginary $k])}]
        set bit [expr {$n >> 1}]
        while {$bit && ($reversed & $bit)} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed | $bit}]
    }

    # TWIDDLES
    set step [expr {-2.0 * acos(-1) / $n}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend cosines [expr {cos($step * $k)}]
        lappend sines [expr {sin($step * $k)}]
    }

    # BUTTERFLIES
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set top $k} {$top < $n} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Power of each bin 0 to N/2 of the Hann-windowed samples.
proc ::lisdra::power_spectrum {samples} {
    set n [llength $samples]
    if {![is_power_of_two $n] || $n < 2} {
        error "sample count must be a power of two of at least 2, got $n"
    }
    set index 0
    foreach value $samples {
        if {![is_number $value]} {
            error "sample $index is '$value', not a number"
        }
        incr index
    }
    set windowed [lmap value $samples weight [hann $n] {expr {$value * $weight}}]
    lassign [fft $windowed] re im
    set power {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set x [lindex $re $k]
        set y [lindex $im $k]
        lappend power [expr {$x * $x + $y * $y}]
    }
    return $power
}

# The tone is bins tone_bin - 2 to tone_bin + 2. Noise and distortion are every other bin from 3
# to band_bins, because bins 0 to 2 hold the window's leakage of DC.
proc ::lisdra::sndr_db {samples tone_bin band_bins} {
    set n [llength $samples]
    if {![is_power_of_two $n] || $n < 2} {
        error "sample count must be a power of two of at least 2, got $n"
    }
    foreach {name value} [list "tone bin" $tone_bin "band" $band_bins] {
        if {![string is integer -strict $value]} {
            error "$name must be an integer, got '$value'"
        }
    }
    if {$band_bins > $n / 2} {
        error "band of $band_bins bins is wider than the $n samples allow"
    }
    if {$tone_bin - 2 < 3 || $tone_bin + 2 > $band_bins} {
        error "tone bin $tone_bin must lie from 5 to [expr {$band_bins - 2}], so that its bins stay within 3 to $band_bins"
    }
    set power [power_spectrum $samples]

    set tone 0.0
    set noise 0.0
    for {set k 3} {$k <= $band_bins} {incr k} {
        if {abs($k - $tone_bin) <= 2} {
            set tone [expr {$tone + [lindex $power $k]}]
        } else {
            set noise [expr {$noise + [lindex $power $k]}]
        }
    }
    if {$noise <= 0} {
        error "no noise or distortion power in bins 3 to $band_bins"
    }
    if {$tone <= 0} {
        error "no power in the tone bins [expr {$tone_bin - 2}] to [expr {$tone_bin + 2}]"
    }
    return [expr {10.0 * log10($tone / $noise)}]
}
