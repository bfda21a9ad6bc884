package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sndr.tcl]
set cases [file join $here cases]

proc sine {n bin amplitude} {
    set phase [expr {2.0 * acos(-1) * $bin / $n}]
    set wave {}
    for {set k 0} {$k < $n} {incr k} {
        lappend wave [expr {$amplitude * sin($phase * $k)}]
    }
    return $wave
}

proc cosine {n bin amplitude} {
    set phase [expr {2.0 * acos(-1) * $bin / $n}]
    set wave {}
    for {set k 0} {$k < $n} {incr k} {
        lappend wave [expr {$amplitude * cos($phase * $k)}]
    }
    return $wave
}

proc add {args} {
    set total [lindex $args 0]
    foreach wave [lrange $args 1 end] {
        set total [lmap a $total b $wave {expr {$a + $b}}]
    }
    return $total
}

proc ramp {n} {
    set values {}
    for {set k 0} {$k < $n} {incr k} {
        lappend values $k
    }
    return $values
}

# Rounds a full-scale sine (+-1) to steps of 2 / 2^bits.
proc quantized_sine {n bin bits} {
    set step [expr {2.0 / (1 << $bits)}]
    lmap value [sine $n $bin 1.0] {expr {$step * round($value / $step)}}
}

# Ideal second-order loop with a sign quantizer: x1 += u - v, x2 += x1 - v, v = sign(x2).
# Returns the bits and the variance of the quantizer's error e = v - x2.
proc second_order_loop {n bin amplitude} {
    set x1 0.0
    set x2 0.0
    set bits {}
    set sum 0.0
    set squares 0.0
    foreach u [sine $n $bin $amplitude] {
        set v [expr {$x2 >= 0 ? 1 : -1}]
        set error [expr {$v - $x2}]
        set sum [expr {$sum + $error}]
        set squares [expr {$squares + $error * $error}]
        lappend bits $v
        set x1 [expr {$x1 + $u - $v}]
        set x2 [expr {$x2 + $x1 - $v}]
    }
    list $bits [expr {$squares / $n - ($sum / $n) ** 2}]
}

# SNDR if the quantizer's error were white, from its variance. The loop gives exactly
# V = z^-1 U + (1 - z^-1)^2 E, so the in-band error is variance * pi^4 / (5 OSR^5).
proc white_error_sndr {amplitude variance osr} {
    set noise [expr {$variance * acos(-1) ** 4 / (5.0 * $osr ** 5)}]
    expr {10.0 * log10($amplitude ** 2 / 2.0 / $noise)}
}

# Returns ok, or the value that missed.
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value dB against $expected +- $tolerance"}
}

# READ BITSTREAM
test read_bitstream-1.1 {'1' reads +1 and '0' reads -1, newlines skipped} {
    set samples [::lisdra::read_bitstream [file join $cases bitstream_64.txt] 64]
    list [llength $samples] [lrange $samples 0 15] [lrange $samples 60 63] \
        [tcl::mathop::+ {*}$samples]
} {64 {1 1 -1 -1 -1 1 -1 1 1 -1 1 -1 -1 -1 1 1} {1 -1 -1 -1} 0}

test read_bitstream-1.2 {a stream without newlines reads the same} {
    expr {[::lisdra::read_bitstream [file join $cases bitstream_unbroken.txt] 64]
        eq [::lisdra::read_bitstream [file join $cases bitstream_64.txt] 64]}
} 1

test read_bitstream-2.1 {one sample short fails} -body {
    ::lisdra::read_bitstream [file join $cases bitstream_63.txt] 64
} -returnCodes error -match glob -result {*holds 63 samples, expected 64}

test read_bitstream-2.2 {one sample too many fails} -body {
    ::lisdra::read_bitstream [file join $cases bitstream_65.txt] 64
} -returnCodes error -match glob -result {*holds 65 samples, expected 64}

test read_bitstream-2.3 {a '2' fails} -body {
    ::lisdra::read_bitstream [file join $cases bitstream_digit_2.txt] 64
} -returnCodes error -match glob -result {*holds '2' at byte 23 (line 2)*}

test read_bitstream-2.4 {an 'x' fails} -body {
    ::lisdra::read_bitstream [file join $cases bitstream_letter_x.txt] 64
} -returnCodes error -match glob -result {*holds 'x' at byte 40 (line 3)*}

test read_bitstream-2.5 {an empty file fails} -body {
    ::lisdra::read_bitstream [file join $cases bitstream_empty.txt] 64
} -returnCodes error -match glob -result {*holds 0 samples, expected 64}

test read_bitstream-2.6 {a missing file fails} -body {
    ::lisdra::read_bitstream [file join $cases no_such_bitstream.txt] 64
} -returnCodes error -match glob -result {*no_such_bitstream.txt' does not exist}

test read_bitstream-2.7 {carriage returns fail} -body {
    ::lisdra::read_bitstream [file join $cases bitstream_crlf.txt] 64
} -returnCodes error -match glob -result {*holds '\\r' at byte 16 (line 1)*}

# FFT AND WINDOW
test fft-1.1 {exp(+i 2 pi 3 n / 16) lands in bin 3 only, with magnitude 16} {
    set n 16
    set re [lmap k [ramp $n] {expr {cos(2 * acos(-1) * 3 * $k / $n)}}]
    set im [lmap k [ramp $n] {expr {sin(2 * acos(-1) * 3 * $k / $n)}}]
    lassign [::lisdra::fft $re $im] re im
    lmap x $re y $im {expr {round(hypot($x, $y) * 1000) / 1000.0}}
} {0.0 0.0 0.0 16.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}

test fft-1.2 {agrees with a direct DFT of a complex input} {
    set n 32
    set real [lmap k [ramp $n] {expr {($k * 7) % 5 - 1.5}}]
    set imaginary [lmap k [ramp $n] {expr {$k % 3}}]
    lassign [::lisdra::fft $real $imaginary] re im
    set worst 0.0
    for {set bin 0} {$bin < $n} {incr bin} {
        set x 0.0
        set y 0.0
        for {set k 0} {$k < $n} {incr k} {
            set angle [expr {-2.0 * acos(-1) * $bin * $k / $n}]
            set a [lindex $real $k]
            set b [lindex $imaginary $k]
            set x [expr {$x + $a * cos($angle) - $b * sin($angle)}]
            set y [expr {$y + $a * sin($angle) + $b * cos($angle)}]
        }
        set worst [expr {max($worst, abs($x - [lindex $re $bin]), abs($y - [lindex $im $bin]))}]
    }
    expr {$worst < 1e-9}
} 1

test fft-2.1 {a length that is not a power of two fails} -body {
    ::lisdra::fft [lrepeat 12 1.0]
} -returnCodes error -match glob -result {FFT length must be a power of two, got 12}

test hann-1.1 {periodic Hann window of 8 points} {
    lmap weight [::lisdra::hann 8] {format %.4f $weight}
} {0.0000 0.1464 0.5000 0.8536 1.0000 0.8536 0.5000 0.1464}

# A coherent sine of amplitude 1 at bin k: |X| is n/4 at k and n/8 at k +- 1 after the window.
test power_spectrum-1.1 {a windowed sine fills its bin and the two beside it, 1 : 4 : 1} {
    set n 64
    set power [::lisdra::power_spectrum [sine $n 10 1.0]]
    lmap value [lrange $power 8 12] {expr {round($value / ($n / 8.0) ** 2 * 1e6) / 1e6}}
} {0.0 1.0 4.0 1.0 0.0}

# SNDR OF KNOWN SIGNALS
# A sine rounded to B bits, read over the whole band, holds 6.02 B + 1.76 dB once the rounding
# error is close to white. Bin 79 is prime to 4096, so the error covers every phase of the sine.
test sndr-1.1 {8-bit quantized sine, full band} {
    within [::lisdra::sndr_db [quantized_sine 4096 79 8] 79 2048] [expr {6.02 * 8 + 1.76}] 0.5
} ok

test sndr-1.2 {12-bit quantized sine, full band} {
    within [::lisdra::sndr_db [quantized_sine 4096 79 12] 79 2048] [expr {6.02 * 12 + 1.76}] 0.5
} ok

test sndr-1.3 {a second tone 40 dB down reads 40 dB} {
    format %.3f [::lisdra::sndr_db [add [sine 1024 79 1.0] [sine 1024 237 0.01]] 79 512]
} 40.000

test sndr-1.4 {two spurs 40 dB down add up to 36.99 dB} {
    set wave [add [sine 1024 79 1.0] [sine 1024 150 0.01] [sine 1024 237 0.01]]
    format %.2f [::lisdra::sndr_db $wave 79 512]
} 36.99

test sndr-1.5 {DC is left out of the noise} {
    set wave [add [sine 1024 79 1.0] [sine 1024 237 0.01] [lrepeat 1024 0.5]]
    format %.3f [::lisdra::sndr_db $wave 79 512]
} 40.000

test sndr-1.6 {a strong spur two bins past the band is left out} {
    set wave [add [sine 1024 79 1.0] [sine 1024 200 0.01] [sine 1024 258 1.0]]
    format %.3f [::lisdra::sndr_db $wave 79 256]
} 40.000

# The window spreads the spur at bin 256 as 1 : 4 : 1, and bin 257 lies out of band.
test sndr-1.7 {a spur at the band's last bin counts, five sixths of it in band} {
    set wave [add [sine 1024 79 1.0] [sine 1024 200 0.01] [sine 1024 256 0.01]]
    format %.2f [::lisdra::sndr_db $wave 79 256]
} [format %.2f [expr {40.0 - 10.0 * log10(1.0 + 5.0 / 6.0)}]]

test sndr-1.8 {a tone at another amplitude scales out} {
    format %.3f [::lisdra::sndr_db [add [sine 1024 79 0.001] [sine 1024 237 0.00001]] 79 512]
} 40.000

# Spurs at the tone's bin +- 2 spread 1 : 4 : 1, so five sixths of each fall among the tone's
# bins and one sixth beside them. Cosines stay in quadrature with the sine in every bin, so the
# powers add.
test sndr-1.9 {the tone's bins reach two bins either side} {
    set wave [add [sine 1024 79 1.0] [cosine 1024 77 0.1] [cosine 1024 81 0.1] [sine 1024 200 0.01]]
    format %.3f [::lisdra::sndr_db $wave 79 256]
} [format %.3f [expr {10.0 * log10((1.0 + 2 * 0.01 * 5 / 6.0) / (2 * 0.01 / 6.0 + 1e-4))}]]

# Tones of 0 dB and -40 dB: the bin asked for is the signal, the other tone the noise.
test sndr-2.1 {strong tone at bin 79, weak at 131} {
    set wave [add [sine 1024 79 1.0] [sine 1024 131 0.01]]
    list [format %.2f [::lisdra::sndr_db $wave 79 256]] [format %.2f [::lisdra::sndr_db $wave 131 256]]
} {40.00 -40.00}

test sndr-2.2 {the same tones summed in the other order} {
    set wave [add [sine 1024 131 0.01] [sine 1024 79 1.0]]
    list [format %.2f [::lisdra::sndr_db $wave 79 256]] [format %.2f [::lisdra::sndr_db $wave 131 256]]
} {40.00 -40.00}

test sndr-2.3 {strong tone at bin 131, weak at 79} {
    set wave [add [sine 1024 79 0.01] [sine 1024 131 1.0]]
    list [format %.2f [::lisdra::sndr_db $wave 131 256]] [format %.2f [::lisdra::sndr_db $wave 79 256]]
} {40.00 -40.00}

# SECOND-ORDER LOOP
# The -2 dBFS tone at bin 79 of 2^16 samples, read over bins 1 to 256 (OSR 128). If the error
# e = v - x2 were white, the loop would give its own white_error_sndr (86 dB here), and the
# loop's harmonics only lower that, so the ceiling is that estimate plus 1 dB for the window.
# At 2 dB from full scale the third harmonic (bin 237) is in band at about -76 dBc, so the
# floor is 70 dB, which a band read twice as wide (about 69 dB) misses.
test sndr-3.1 {ideal second-order loop, -2 dBFS at bin 79 of 2^16} {
    set amplitude [expr {10 ** (-2 / 20.0)}]
    lassign [second_order_loop 65536 79 $amplitude] bits variance
    set measured [::lisdra::sndr_db $bits 79 256]
    set ceiling [expr {[white_error_sndr $amplitude $variance 128] + 1.0}]
    expr {$measured > 70.0 && $measured < $ceiling ? "ok" : "$measured dB against 70 to $ceiling"}
} ok

# At -10 dBFS the harmonics are small, so the result must lie near the white-error estimate,
# 3 dB under it at most. A band half or twice as wide moves it by more than 10 dB.
test sndr-3.2 {ideal second-order loop, -10 dBFS, against its white-error estimate} {
    set amplitude [expr {10 ** (-10 / 20.0)}]
    lassign [second_order_loop 65536 79 $amplitude] bits variance
    set measured [::lisdra::sndr_db $bits 79 256]
    set estimate [white_error_sndr $amplitude $variance 128]
    expr {$measured > $estimate - 3.0 && $measured < $estimate + 1.0
        ? "ok" : "$measured dB against an estimate of $estimate"}
} ok

test sndr-3.3 {the loop's bits written to a file and read back give the same SNDR} {
    set amplitude [expr {10 ** (-2 / 20.0)}]
    set bits [lindex [second_order_loop 65536 79 $amplitude] 0]
    set text {}
    foreach group [ramp 1024] {
        append text [join [lmap bit [lrange $bits [expr {$group * 64}] [expr {$group * 64 + 63}]] {
            expr {$bit > 0 ? 1 : 0}}] {}] \n
    }
    set path [makeFile $text second_order_bits.txt]
    set read [::lisdra::read_bitstream $path 65536]
    removeFile second_order_bits.txt
    list [expr {$read eq $bits}] \
        [expr {[::lisdra::sndr_db $read 79 256] == [::lisdra::sndr_db $bits 79 256]}]
} {1 1}

# SNDR FAILURES
test sndr-4.1 {a length that is not a power of two fails} -body {
    ::lisdra::sndr_db [lrepeat 1000 1.0] 79 256
} -returnCodes error -match glob -result {sample count must be a power of two*got 1000}

test sndr-4.2 {a sample that is not a number fails} -body {
    set wave [sine 1024 79 1.0]
    lset wave 17 x
    ::lisdra::sndr_db $wave 79 256
} -returnCodes error -match glob -result {sample 17 is 'x', not a number}

test sndr-4.3 {a sample of nan fails} -body {
    set wave [sine 1024 79 1.0]
    lset wave 3 NaN
    ::lisdra::sndr_db $wave 79 256
} -returnCodes error -match glob -result {sample 3 is 'NaN', not a number}

test sndr-4.4 {a tone past the band fails} -body {
    ::lisdra::sndr_db [sine 1024 300 1.0] 300 256
} -returnCodes error -match glob -result {tone bin 300 must lie from 5 to 254*}

test sndr-4.5 {a tone whose bins reach the band's edge fails} -body {
    ::lisdra::sndr_db [sine 1024 255 1.0] 255 256
} -returnCodes error -match glob -result {tone bin 255 must lie*}

test sndr-4.6 {a tone too near DC fails} -body {
    ::lisdra::sndr_db [sine 1024 4 1.0] 4 256
} -returnCodes error -match glob -result {tone bin 4 must lie from 5*}

test sndr-4.7 {a band wider than half the samples fails} -body {
    ::lisdra::sndr_db [sine 256 79 1.0] 79 256
} -returnCodes error -match glob -result {band of 256 bins is wider*}

test sndr-4.8 {no noise in band fails} -body {
    ::lisdra::sndr_db [lrepeat 1024 0.0] 79 256
} -returnCodes error -match glob -result {no noise or distortion power*}

test sndr-4.9 {a tone bin that is not an integer fails} -body {
    ::lisdra::sndr_db [sine 1024 79 1.0] 79.5 256
} -returnCodes error -match glob -result {tone bin must be an integer, got '79.5'}

cleanupTests
