namespace eval ::spectrum {
    variable full_scale 128.0  ;# sine amplitude in codes at 0 dBFS
    variable shortest 1024
    variable harmonics 5
    variable highest_order 10
    # Bins of exactly zero power are written at this level, since a logarithm of zero has no value.
    variable empty_dbfs -300.0
}

# RECORDS
proc ::spectrum::check_length {length} {
    variable shortest
    if {$length < $shortest} {
        error "record of $length codes is shorter than $shortest"
    }
    if {$length & ($length - 1)} {
        error "record of $length codes is not a power of two long"
    }
}

# One integer code from 0 to 255 a line
proc ::spectrum::read {path} {
    variable shortest
    if {![file readable $path]} {
        error "cannot read code record $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set codes {}
    set number 0
    foreach line $lines {
        incr number
        set word [string trim $line]
        if {$word eq ""} {
            error "$path line $number: blank line in the code record"
        }
        if {![regexp {^[-+]?[0-9]+$} $word]} {
            error "$path line $number: '$word' is not an integer code"
        }
        set code [scan $word %d]
        if {$code < 0 || $code > 255} {
            error "$path line $number: code $code lies outside 0 to 255"
        }
        lappend codes $code
    }
    if {$number < $shortest} {
        error "$path line $number: record ends after $number codes, shorter than $shortest"
    }
    if {[catch {check_length $number} message]} {
        error "$path line $number: $message"
    }
    return $codes
}

# Largest prime bin below fraction times the length. Being odd, it is prime to the length,
# so every sample falls on its own phase of the sine.
proc ::spectrum::signal_bin {length fraction} {
    check_length $length
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction > 0.5} {
        error "frequency fraction '$fraction' lies outside 0 to 0.5 of the sample rate"
    }
    set limit [expr {$fraction * $length}]
    set bin [expr {int(ceil($limit)) - 1}]
    for {} {$bin >= 3} {incr bin -1} {
        if {[is_prime $bin]} {
            return $bin
        }
    }
    error "no prime bin lies below $limit for $length points"
}

proc ::spectrum::is_prime {number} {
    if {$number < 2} {
        return 0
    }
    for {set divisor 2} {$divisor * $divisor <= $number} {incr divisor} {
        if {$number % $divisor == 0} {
            return 0
        }
    }
    return 1
}

# FFT
# Radix 2, iterative, on separate real and imaginary lists
proc ::spectrum::fft {real imaginary} {
    set length [llength $real]
    if {$length < 2 || ($length & ($length - 1))} {
        error "FFT length $length is not a power of two"
    }
    if {[llength $imaginary] != $length} {
        error "FFT parts differ in length ([llength $imaginary] against $length)"
    }

    # BIT REVERSAL
    set bits 0
    while {(1 << $bits) < $length} {
        incr bits
    }
    for {set index 0} {$index < $length} {incr index} {
        set reversed 0
        set rest $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        if {$reversed > $index} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imaginary $index]
            lset imaginary $index [lindex $imaginary $reversed]
            lset imaginary $reversed $swap
        }
    }

    # TWIDDLES
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $length / 2} {incr k} {
        set angle [expr {-2.0 * $pi * $k / $length}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    # BUTTERFLIES
    for {set span 1} {$span < $length} {set span [expr {$span * 2}]} {
        set stride [expr {$length / (2 * $span)}]
        for {set k 0} {$k < $span} {incr k} {
            set c [lindex $cosines [expr {$k * $stride}]]
            set s [lindex $sines [expr {$k * $stride}]]
            for {set top $k} {$top < $length} {incr top [expr {2 * $span}]} {
                set bottom [expr {$top + $span}]
                set xr [lindex $real $bottom]
                set xi [lindex $imaginary $bottom]
                set tr [expr {$c * $xr - $s * $xi}]
                set ti [expr {$c * $xi + $s * $xr}]
                set ur [lindex $real $top]
                set ui [lindex $imaginary $top]
                lset real $top [expr {$ur + $tr}]
                lset imaginary $top [expr {$ui + $ti}]
                lset real $bottom [expr {$ur - $tr}]
                lset imaginary $bottom [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# One-sided power of bins 0 to N/2 as a fraction of full scale. A sine of amplitude A codes has
# power A^2/2 in its bin, and full scale is 128^2/2.
proc ::spectrum::powers {codes} {
    variable full_scale
    set length [llength $codes]
    check_length $length
    set real {}
    foreach code $codes {
        lappend real [expr {double($code)}]
    }
    lassign [fft $real [lrepeat $length 0.0]] real imaginary

    set reference [expr {$full_scale * $full_scale / 2.0}]
    set half [expr {$length / 2}]
    set result {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set magnitude [expr {[lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2}]
        set scale [expr {($bin == 0 || $bin == $half) ? 1.0 : 2.0}]
        lappend result [expr {$scale * $magnitude / double($length) ** 2 / $reference}]
    }
    return $result
}

proc ::spectrum::decibels {ratio} {
    variable empty_dbfs
    if {$ratio <= 0} {
        return $empty_dbfs
    }
    return [expr {10.0 * log10($ratio)}]
}

# Bin onto which a multiple of the signal bin folds
proc ::spectrum::alias {bin length} {
    set folded [expr {$bin % $length}]
    if {$folded > $length / 2} {
        set folded [expr {$length - $folded}]
    }
    return $folded
}

# MEASUREMENT
# No window is applied, because the record is coherent.
proc ::spectrum::measure {codes} {
    variable harmonics
    variable highest_order
    set length [llength $codes]
    set power [powers $codes]
    set half [expr {$length / 2}]

    # SIGNAL
    set signal 1
    for {set bin 2} {$bin <= $half} {incr bin} {
        if {[lindex $power $bin] > [lindex $power $signal]} {
            set signal $bin
        }
    }
    set carrier [lindex $power $signal]
    if {$carrier <= 0} {
        error "record of $length codes holds no signal besides DC"
    }

    # NOISE AND DISTORTION
    set rest 0.0
    set spur 0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin == $signal} continue
        set rest [expr {$rest + [lindex $power $bin]}]
        if {!$spur || [lindex $power $bin] > [lindex $power $spur]} {
            set spur $bin
        }
    }
    if {$rest <= 0} {
        error "record of $length codes holds no power besides the signal and DC"
    }

    # FLOOR
    # The largest five of harmonics 2 to 10 are left out, wherever they fold.
    set candidates {}
    for {set order 2} {$order <= $highest_order} {incr order} {
        set bin [alias [expr {$order * $signal}] $length]
        if {$bin == 0 || $bin == $signal || $bin in $candidates} continue
        lappend candidates $bin
    }
    set ranked [lsort -real -decreasing -index 1 [lmap bin $candidates {list $bin [lindex $power $bin]}]]
    set excluded [lmap pair [lrange $ranked 0 [expr {$harmonics - 1}]] {lindex $pair 0}]
    set sum 0.0
    set count 0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin == $signal || $bin in $excluded} continue
        set sum [expr {$sum + [lindex $power $bin]}]
        incr count
    }

    return [dict create \
        length $length \
        signal_bin $signal \
        signal_dbfs [decibels $carrier] \
        sndr_db [expr {10.0 * log10($carrier / $rest)}] \
        spur_bin $spur \
        spur_dbc [decibels [expr {[lindex $power $spur] / $carrier}]] \
        harmonic_bins $excluded \
        floor_dbfs [decibels [expr {$sum / $count}]]]
}

# PLOT FILE
proc ::spectrum::write {path codes rate} {
    if {![string is double -strict $rate] || $rate <= 0} {
        error "sample rate '$rate' is not a positive number"
    }
    set power [powers $codes]
    set length [llength $codes]
    set handle [open $path w]
    puts $handle "bin frequency_hz power_dbfs"
    set bin 0
    foreach value $power {
        puts $handle [format "%d %.6e %.3f" $bin [expr {$bin * $rate / $length}] [decibels $value]]
        incr bin
    }
    close $handle
}
