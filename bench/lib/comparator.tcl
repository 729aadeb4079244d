# The comparator group in one ngspice session: trim code, input and noise set by alter.

source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval ::comparator {
    variable period 8e-9
    variable first_fall 4e-9
    variable bench [file normalize [file join [file dirname [info script]] .. comparator_session.sp]]
    variable noise_bench [file normalize [file join [file dirname [info script]] .. comparator_noise.sp]]
}

proc ::comparator::deck {path header netlist {title "comparator group"}} {
    variable bench
    foreach file [list $header $netlist $bench] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    set handle [::open $path w]
    puts $handle "* $title"
    puts $handle ".include [list $header]"
    puts $handle ".include [list $netlist]"
    puts $handle ".include [list $bench]"
    puts $handle ".end"
    ::close $handle
}

proc ::comparator::open {folder header netlist vdd} {
    set deck [file join $folder comparator_session.sp]
    deck $deck $header $netlist
    set session [session::open $deck [file join $folder comparator_session.log]]
    return [dict create session $session vdd $vdd folder $folder runs 0]
}

proc ::comparator::close {handle} {
    session::close [dict get $handle session]
}

# Two's complement, TRIM4 the sign
proc ::comparator::set_code {handle code} {
    if {![string is integer -strict $code] || $code < -16 || $code > 15} {
        error "trim code '$code' is outside -16 to +15"
    }
    set bits [expr {$code & 31}]
    set vdd [dict get $handle vdd]
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($bits >> $bit) & 1 ? $vdd : 0}]
        session::command [dict get $handle session] "alter vtrim$bit dc=$level"
    }
}

proc ::comparator::set_input {handle volts} {
    session::command [dict get $handle session] "alter vvd dc=$volts"
}

# The noise source draws 1 mV rms, so the gain is sigma in mV.
proc ::comparator::set_noise {handle sigma} {
    session::command [dict get $handle session] "alter enoise gain=[expr {$sigma / 1e-3}]"
}

# DECISION just before the rising edge that ends each comparison
proc ::comparator::decisions {handle count} {
    variable period
    variable first_fall
    if {![string is integer -strict $count] || $count < 1} {
        error "cannot read '$count' decisions"
    }
    set session [dict get $handle session]
    set stop [expr {$first_fall + $count * $period}]
    session::command $session "tran 20p $stop"
    set table [file join [dict get $handle folder] decisions.txt]
    file delete $table
    session::command $session "wrdata $table v(decision)"
    set rows [measure::read_table $table 2]
    set offset [expr {$period - 0.1e-9}]
    return [measure::decisions $rows 0 $period $count $offset [dict get $handle vdd]]
}

# Reader for the trim procedure: count decisions at a code with the inputs shorted.
proc ::comparator::reader {handle code count} {
    set_code $handle $code
    set_input $handle 0
    return [decisions $handle $count]
}

# Input at which single noiseless decisions change from 0 to 1, by bisection.
proc ::comparator::offset {handle {low -0.064} {high 0.064} {steps 14}} {
    set_input $handle $low
    set at_low [decisions $handle 1]
    set_input $handle $high
    set at_high [decisions $handle 1]
    if {$at_low != 0 || $at_high != 1} {
        error "the offset lies outside [expr {$low * 1e3}] to [expr {$high * 1e3}] mV (decisions $at_low, $at_high)"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set_input $handle $middle
        if {[decisions $handle 1]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# .noise estimate of the input-referred white noise density at the start of a decision,
# on nominal devices, in V/sqrt(Hz) at 158 MHz
proc ::comparator::noise_density {folder header netlist} {
    variable noise_bench
    set source [::open $header r]
    set text [read $source]
    ::close $source
    set nominal [file join $folder header_nominal.spice]
    set handle [::open $nominal w]
    puts -nonewline $handle [regsub -all {(?n)^\.param MC_MM_SWITCH=1} $text {.param MC_MM_SWITCH=0}]
    ::close $handle

    set deck [file join $folder comparator_noise.sp]
    deck::write $deck "comparator noise estimate" [list \
        ".include [list $nominal]" \
        ".include [list $netlist]" \
        ".include [list $noise_bench]" \
        ".control" \
        "op" \
        "noise v(outn,outp) vvd dec 2 50meg 200meg" \
        "setplot noise1" \
        "let noise_density = inoise_spectrum\[1\]" \
        "echo noise_density = \$&noise_density" \
        ".endc"]
    set lines [deck::run $deck [file join $folder comparator_noise.log]]
    set density [session::value $lines noise_density]
    if {$density <= 0} {
        error "the noise run gave a density of $density V/sqrt(Hz)"
    }
    return $density
}

# Time from CLKC to the end of integration, where an output has fallen to 0.75 VDDA
# and the latch takes over, in one decision with shorted inputs
proc ::comparator::integration_time {handle} {
    set vdd [dict get $handle vdd]
    set session [dict get $handle session]
    set_input $handle 0
    decisions $handle 1
    set lines [session::command $session "meas tran integration trig v(clkc) val=[expr {$vdd / 2}] rise=1 targ v(outp) val=[expr {0.75 * $vdd}] fall=1"]
    set time [session::value $lines integration]
    if {$time <= 0 || $time > 2e-9} {
        error "the integration time of $time s is not plausible"
    }
    return $time
}

# An integrator of white noise over T has a noise bandwidth of 1 / (2 T).
proc ::comparator::noise_sigma {density time} {
    return [expr {$density * sqrt(1.0 / (2.0 * $time))}]
}
