# The comparator group on the converter's front end in one ngspice session and one transient.

source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval ::comparator {
    variable period 8e-9
    variable conversion 80e-9
    variable track_cycles 2
    variable slots 8                ;# decisions a conversion
    variable level_at 2e-9          ;# trial level applied after CLK rises
    variable trim_at 1e-9
    variable edge 0.1e-9
    variable read_at 7.9e-9         ;# DECISION read just before the capturing edge
    variable max_step 25p
    variable stop_time 100e-6
    variable bench [file normalize [file join [file dirname [info script]] .. comparator_session.sp]]
    variable noise_bench [file normalize [file join [file dirname [info script]] .. comparator_noise.sp]]
    variable state
    variable sessions 0
}

# SESSION
# The transient starts at the first decision and stops after each group of decisions, so
# every decision follows the one before it from a single operating point.
proc ::comparator::open {folder header netlist vdd {step ""}} {
    variable bench
    variable max_step
    foreach file [list $header $netlist $bench] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    if {$step eq ""} {
        set step $max_step
    }
    set deck [file join $folder comparator_session.sp]
    deck::write $deck "comparator group" [list ".include [list $header]" ".include [list $netlist]" ".include [list $bench]"]
    set session [session::open $deck [file join $folder comparator_session.log]]
    return [attach $session $vdd $folder $step]
}

# A handle on an open session, at the operating point with trim code 0 and no noise
proc ::comparator::attach {session vdd folder step} {
    variable state
    variable sessions
    set id [incr sessions]
    array set state [list \
        $id,slot 0 \
        $id,until 0 \
        $id,level 0 \
        $id,bits {0 0 0 0 0} \
        $id,next_bits {0 0 0 0 0} \
        $id,sigma 0 \
        $id,random [seed]]
    return [dict create session $session vdd $vdd folder $folder id $id step $step]
}

proc ::comparator::close {handle} {
    variable state
    session::close [dict get $handle session]
    array unset state [dict get $handle id],*
}

# SIGNOFF_SEED, or 1 when it is unset or empty
proc ::comparator::seed {} {
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed '$seed' is not a whole number"
    }
    return [expr {$seed % 281474976710656}]
}

# Two's complement, TRIM4 the sign. The code takes effect from the next decision.
proc ::comparator::set_code {handle code} {
    variable state
    set state([dict get $handle id],next_bits) [deck::trim_bits $code]
}

# Standard deviation in volts of the Gaussian draw added to every later decision's level
proc ::comparator::set_noise {handle sigma} {
    variable state
    if {![string is double -strict $sigma] || $sigma < 0} {
        error "noise sigma '$sigma' is not a number of volts"
    }
    set state([dict get $handle id],sigma) $sigma
}

# RANDOM DRAWS
# drand48's generator, kept for each session so that a run repeats with its seed
proc ::comparator::uniform {id} {
    variable state
    set state($id,random) [expr {(25214903917 * $state($id,random) + 11) % 281474976710656}]
    return [expr {($state($id,random) + 0.5) / 281474976710656.0}]
}

proc ::comparator::gauss {id} {
    set radius [expr {sqrt(-2.0 * log([uniform $id]))}]
    return [expr {$radius * cos(6.283185307179586 * [uniform $id])}]
}

# SCHEDULE
# Slot k is decision k mod 8 of conversion k / 8. Its cycle starts at CLK rising; CLKC rises
# 4 ns later.
proc ::comparator::slot_begin {slot} {
    variable period
    variable conversion
    variable track_cycles
    variable slots
    return [expr {$conversion * ($slot / $slots) + $period * ($track_cycles + $slot % $slots)}]
}

proc ::comparator::first_of_conversion {slot} {
    variable slots
    return [expr {$slot % $slots == 0}]
}

proc ::comparator::next_slot {handle} {
    variable state
    return $state([dict get $handle id],slot)
}

proc ::comparator::instant {seconds} {
    return [format %.4fn [expr {$seconds * 1e9}]]
}

# PWL points from the instant where the transient stands, for VVD and for each trim bit that
# changes. Older points are left out, because ngspice drops a long alter line without a word.
proc ::comparator::schedule {handle levels} {
    variable state
    variable conversion
    variable level_at
    variable trim_at
    variable edge
    variable slots
    set id [dict get $handle id]
    set commands {}

    set slot $state($id,slot)
    set begin [slot_begin $slot]
    set until $state($id,until)
    foreach bit {4 3 2 1 0} old $state($id,bits) new $state($id,next_bits) {
        if {$slot == 0} {
            lappend commands "alter @vtrim$bit\[pwl\] = \[ 0 $new 1 $new \]"
        } elseif {$old != $new} {
            set switch [expr {$begin + $trim_at}]
            lappend commands "alter @vtrim$bit\[pwl\] = \[ [instant $until] $old [instant $switch] $old [instant [expr {$switch + $edge}]] $new \]"
        }
    }
    set state($id,bits) $state($id,next_bits)

    set previous $state($id,level)
    set points [list [instant $until] $previous]
    foreach level $levels {
        set begin [slot_begin $slot]
        if {[first_of_conversion $slot]} {
            set clear [expr {$conversion * ($slot / $slots) + $level_at}]
            lappend points [instant $clear] $previous [instant [expr {$clear + $edge}]] 0
            set previous 0
        }
        set change [expr {$begin + $level_at}]
        lappend points [instant $change] $previous [instant [expr {$change + $edge}]] [format %.6e $level]
        set previous $level
        incr slot
    }
    lappend commands "alter @vvd\[pwl\] = \[ [join $points] \]"
    return $commands
}

# DECISIONS
# One decision for each input level in volts, in consecutive slots from the next one, each
# with its noise draw. Returns the decisions read from DECISION before each capturing edge.
# The transient stops at the end of every conversion to keep the alter lines short.
proc ::comparator::decide {handle inputs} {
    variable state
    variable slots
    variable read_at
    variable stop_time
    if {![llength $inputs]} {
        error "no input levels to decide"
    }
    set id [dict get $handle id]
    set session [dict get $handle session]
    set vdd [dict get $handle vdd]
    set result {}
    set index 0
    while {$index < [llength $inputs]} {
        set room [expr {$slots - $state($id,slot) % $slots}]
        set group [lrange $inputs $index [expr {$index + $room - 1}]]
        set levels {}
        foreach level $group {
            if {![string is double -strict $level]} {
                error "input level '$level' is not a number"
            }
            lappend levels [expr {$level + $state($id,sigma) * [gauss $id]}]
        }
        foreach command [schedule $handle $levels] {
            session::command $session $command
        }

        set first $state($id,slot)
        set last [expr {$first + [llength $levels] - 1}]
        set until [expr {[slot_begin $last] + $read_at}]
        if {$until > $stop_time} {
            error "the session has run past its stop time of $stop_time s"
        }
        session::command $session "stop when time = [instant $until]"
        if {$first == 0} {
            session::command $session "tran 20p [instant $stop_time] 0 [dict get $handle step]"
        } else {
            session::command $session "resume"
        }
        session::command $session "delete all"
        set reached [session::value [session::command $session "let reached = time\[length(time) - 1\]\nprint reached"] reached]
        if {$reached < $until - 1e-12} {
            error "the transient stopped at $reached s, before the decision at $until s"
        }

        set commands {}
        for {set slot $first} {$slot <= $last} {incr slot} {
            lappend commands "meas tran decision$slot find v(decision) at=[instant [expr {[slot_begin $slot] + $read_at}]]"
        }
        set lines [session::command $session [join $commands \n]]
        for {set slot $first} {$slot <= $last} {incr slot} {
            lappend result [measure::sampled [session::value $lines decision$slot] $vdd]
        }
        set state($id,slot) [expr {$last + 1}]
        set state($id,until) $until
        set state($id,level) [lindex $levels end]
        incr index [llength $group]
    }
    return $result
}

# A decision that follows another one in the same conversion. The first slot of a conversion
# follows the idle reset, so it decides the same level and is not read.
proc ::comparator::decide_steady {handle level} {
    if {[first_of_conversion [next_slot $handle]]} {
        return [lindex [decide $handle [list $level $level]] 1]
    }
    return [decide $handle [list $level]]
}

# The first decision of the next conversion. The slots before it decide the same level.
proc ::comparator::decide_first {handle level} {
    variable slots
    set slot [next_slot $handle]
    set count [expr {($slots - $slot % $slots) % $slots + 1}]
    return [lindex [decide $handle [lrepeat $count $level]] end]
}

# Reader for the trim procedure: count decisions at a code with the inputs shorted. Only the
# first decision after the operating point is dropped.
proc ::comparator::reader {handle code count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "cannot read '$count' decisions"
    }
    set_code $handle $code
    if {[next_slot $handle] == 0} {
        return [lrange [decide $handle [lrepeat [expr {$count + 1}] 0]] 1 end]
    }
    return [decide $handle [lrepeat $count 0]]
}

# THRESHOLDS
# Input at which the decision changes from 0 to 1, by bisection. Each step is one decision
# that follows the step before it, read either in the middle of a conversion (steady) or as
# its first decision (first).
proc ::comparator::offset {handle {low -0.064} {high 0.064} {steps 12} {kind steady}} {
    if {$kind ni {steady first}} {
        error "unknown decision '$kind', expected steady or first"
    }
    if {[decide_$kind $handle $low] != 0 || [decide_$kind $handle $high] != 1} {
        return -code error -errorcode {COMPARATOR RANGE} \
            "the offset lies outside [expr {$low * 1e3}] to [expr {$high * 1e3}] mV"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[decide_$kind $handle $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Offset left after trim. It lies within a few mV of zero, so the bisection starts at
# +-8 mV with 9 steps, which ends on the same 0.031 mV grid as +-64 mV with 12 steps.
# An offset outside falls back to +-64 mV.
proc ::comparator::residual {handle} {
    try {
        return [offset $handle -0.008 0.008 9]
    } trap {COMPARATOR RANGE} {} {
        return [offset $handle]
    }
}

# NOISE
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
        "noise v(xgroup.outn,xgroup.outp) vvd dec 2 50meg 200meg" \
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
    set begin [slot_begin [next_slot $handle]]
    decide $handle {0}
    set lines [session::command [dict get $handle session] \
        "meas tran integration trig v(clkc) val=[expr {$vdd / 2}] rise=1 td=[instant $begin] targ v(xgroup.outp) val=[expr {0.75 * $vdd}] fall=1 td=[instant $begin]"]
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

# DELAYS
# Decision delay against input. The caller orders the inputs so that each decision differs
# from the one before, and DECISION changes in every cycle after the first. Returns
# {input delay} pairs for those cycles, the delay from CLKC rising to DECISION crossing half
# supply, and the delay from CLK falling to CLKC rising.
proc ::comparator::delays {handle inputs} {
    variable period
    set vdd [dict get $handle vdd]
    set session [dict get $handle session]
    set first [next_slot $handle]
    set begins {}
    foreach level $inputs {
        lappend begins [slot_begin [expr {$first + [llength $begins]}]]
    }
    decide $handle $inputs
    set table [file join [dict get $handle folder] delays.txt]
    file delete $table
    session::command $session "wrdata $table v(clk) v(clkc) v(decision)"
    set rows [measure::read_table $table 6]
    set rows [lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5]}]

    set delays [measure::cycle_delays $rows $begins $period [expr {$vdd / 2}] 2 3]
    set result {}
    foreach level [lrange $inputs 1 end] delay [lrange $delays 1 end] {
        if {$delay eq ""} {
            error "DECISION did not change for an input of [expr {$level * 1e3}] mV"
        }
        lappend result [list $level $delay]
    }

    # CLK falls 4 ns into the cycle
    set clock_delay ""
    set start [lindex $begins 0]
    foreach crossing [measure::crossings $rows [expr {$vdd / 2}] 1] {
        lassign $crossing time rising
        if {!$rising && $time > $start} {
            set fall $time
            break
        }
    }
    foreach crossing [measure::crossings $rows [expr {$vdd / 2}] 2] {
        lassign $crossing time rising
        if {$rising && [info exists fall] && $time > $fall} {
            set clock_delay [expr {$time - $fall}]
            break
        }
    }
    if {$clock_delay eq ""} {
        error "no CLK fall or CLKC rise in the delay run"
    }
    if {$clock_delay <= 0 || $clock_delay > 1e-9} {
        error "CLK to CLKC delay of $clock_delay s is not plausible"
    }
    return [dict create delays $result clock_delay $clock_delay]
}
