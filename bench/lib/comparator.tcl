# The comparator group in one ngspice session: trim code, input and noise set by alter.

source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval ::comparator {
    variable period 8e-9
    variable first_fall 4e-9
    variable time_step 20p
    variable search_step 100p
    variable bench [file normalize [file join [file dirname [info script]] .. comparator_session.sp]]
    variable noise_bench [file normalize [file join [file dirname [info script]] .. comparator_noise.sp]]
}

proc ::comparator::open {folder header netlist vdd} {
    variable bench
    foreach file [list $header $netlist $bench] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    set deck [file join $folder comparator_session.sp]
    deck::write $deck "comparator group" [list ".include [list $header]" ".include [list $netlist]" ".include [list $bench]"]
    set session [session::open $deck [file join $folder comparator_session.log]]
    return [dict create session $session vdd $vdd folder $folder]
}

proc ::comparator::close {handle} {
    session::close [dict get $handle session]
}

# Two's complement, TRIM4 the sign
proc ::comparator::set_code {handle code} {
    set vdd [dict get $handle vdd]
    foreach bit {4 3 2 1 0} value [deck::trim_bits $code] {
        session::command [dict get $handle session] "alter vtrim$bit dc=[expr {$value ? $vdd : 0}]"
    }
}

# The noise source draws 1 mV rms, so the gain is sigma in mV.
proc ::comparator::set_noise {handle sigma} {
    session::command [dict get $handle session] "alter enoise gain=[expr {$sigma / 1e-3}]"
}

# One decision for each input level in volts, read from DECISION just before the rising edge
# that ends its comparison. Each level is applied 2 ns into the reset before its decision,
# 1 ns after the noise source steps, since two steps at one instant stall the time step.
proc ::comparator::decisions {handle inputs {time_step ""}} {
    variable period
    variable first_fall
    if {$time_step eq ""} {
        set time_step $::comparator::time_step
    }
    if {![llength $inputs]} {
        error "no input levels to decide"
    }
    set points {}
    set previous [lindex $inputs 0]
    set index 0
    foreach level $inputs {
        if {![string is double -strict $level]} {
            error "input level '$level' is not a number"
        }
        set change [expr {$index * $period + 2e-9}]
        lappend points $change $previous [expr {$change + 0.1e-9}] $level
        set previous $level
        incr index
    }
    set session [dict get $handle session]
    session::command $session "alter @vvd\[pwl\] = \[ 0 [lindex $inputs 0] [join $points] \]"
    set stop [expr {$first_fall + [llength $inputs] * $period}]
    session::command $session "tran $time_step $stop"
    set table [file join [dict get $handle folder] decisions.txt]
    file delete $table
    session::command $session "wrdata $table v(decision)"
    set rows [measure::read_table $table 2]
    set offset [expr {$period - 0.1e-9}]
    return [measure::decisions $rows 0 $period [llength $inputs] $offset [dict get $handle vdd]]
}

# Reader for the trim procedure: count decisions at a code with the inputs shorted. The first
# decision after the operating point is dropped, because it can sit a few mV from the others.
# The counts run on a 100 ps step limit, which moves the threshold by less than 0.1 mV and
# halves the run time. The residual offset is measured on the 20 ps limit.
proc ::comparator::reader {handle code count} {
    variable search_step
    if {![string is integer -strict $count] || $count < 1} {
        error "cannot read '$count' decisions"
    }
    set_code $handle $code
    return [lrange [decisions $handle [lrepeat [expr {$count + 1}] 0] $search_step] 1 end]
}

# Input at which a decision after a 0 changes from 0 to 1, by bisection. Each step decides
# 8 mV below its level first, so that the decision read follows a 0 as in comparator_offset.
proc ::comparator::offset {handle {low -0.064} {high 0.064} {steps 12} {time_step ""}} {
    if {[decide_after_low $handle $low $time_step] != 0 || [decide_after_low $handle $high $time_step] != 1} {
        return -code error -errorcode {COMPARATOR RANGE} \
            "the offset lies outside [expr {$low * 1e3}] to [expr {$high * 1e3}] mV"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[decide_after_low $handle $middle $time_step]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Offset left after trim. It lies within a few mV of zero, so the bisection starts at
# +-8 mV with 9 steps, which ends on the same 0.031 mV grid as +-64 mV with 12 steps and
# gives the same threshold three decisions sooner. An offset outside falls back to +-64 mV.
proc ::comparator::residual {handle} {
    try {
        return [offset $handle -0.008 0.008 9]
    } trap {COMPARATOR RANGE} {} {
        return [offset $handle]
    }
}

proc ::comparator::decide_after_low {handle level {time_step ""}} {
    return [lindex [decisions $handle [list [expr {$level - 8e-3}] $level] $time_step] 1]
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
    decisions $handle {0}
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

# Decision delay against input. The caller orders the inputs so that each decision differs
# from the one before, and DECISION changes in every cycle after the first. Returns
# {input delay} pairs for those cycles, the delay from CLKC rising to DECISION crossing half
# supply, and the delay from CLK falling to CLKC rising.
proc ::comparator::delays {handle inputs} {
    variable period
    set vdd [dict get $handle vdd]
    set session [dict get $handle session]
    decisions $handle $inputs
    set table [file join [dict get $handle folder] delays.txt]
    file delete $table
    session::command $session "wrdata $table v(clk) v(clkc) v(decision)"
    set rows [measure::read_table $table 6]
    set rows [lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5]}]

    set delays [measure::decision_delays $rows 0 $period [llength $inputs] [expr {$vdd / 2}] 2 3]
    set result {}
    foreach level [lrange $inputs 1 end] delay [lrange $delays 1 end] {
        if {$delay eq ""} {
            error "DECISION did not change for an input of [expr {$level * 1e3}] mV"
        }
        lappend result [list $level $delay]
    }

    # CLK falls at first_fall in every cycle
    set clock_falls [lmap crossing [measure::crossings $rows [expr {$vdd / 2}] 1] {
        if {[lindex $crossing 1]} continue
        lindex $crossing 0
    }]
    set clkc_rises [lmap crossing [measure::crossings $rows [expr {$vdd / 2}] 2] {
        if {![lindex $crossing 1]} continue
        lindex $crossing 0
    }]
    if {![llength $clock_falls] || ![llength $clkc_rises]} {
        error "no CLK fall or CLKC rise in the delay run"
    }
    set clock_delay [expr {[lindex $clkc_rises 0] - [lindex $clock_falls 0]}]
    if {$clock_delay <= 0 || $clock_delay > 1e-9} {
        error "CLK to CLKC delay of $clock_delay s is not plausible"
    }
    return [dict create delays $result clock_delay $clock_delay]
}
