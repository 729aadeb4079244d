# Figures taken from ngspice output.

namespace eval ::measure {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# TABLES
# Columns of a wrdata file with wr_singlescale set: time, then each vector.
proc ::measure::read_table {path columns} {
    variable number
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $columns} {
            close $handle
            error "$path: expected $columns columns, got '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                close $handle
                error "$path: not a number in '$line'"
            }
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] < 2} {
        error "$path holds no waveform"
    }
    return $rows
}

# Linear interpolation of column at time; a time outside the table is an error.
proc ::measure::at {rows time {column 1}} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time < $first || $time > $last} {
        error "time $time lies outside the waveform ($first to $last)"
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $rows $low] t0
    lassign [lindex $rows $high] t1
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Logic level of a sampled node; a level between the thresholds is an error, never a guess.
proc ::measure::level {volts supply} {
    if {$volts > 0.7 * $supply} {
        return 1
    }
    if {$volts < 0.3 * $supply} {
        return 0
    }
    error "level $volts V is neither 0 nor 1 at a supply of $supply V"
}

# DECISION as the SAR logic samples it: its input bridge switches at half the supply, so a
# decision still resolving at the capturing edge reads as the side it has reached.
proc ::measure::sampled {volts supply} {
    variable number
    if {![regexp $number $volts] || ![regexp $number $supply] || $supply <= 0} {
        error "cannot sample '$volts' V at a supply of '$supply' V"
    }
    return [expr {$volts > $supply / 2.0}]
}

# Decisions latched in each cycle, read at the given offset into the cycle.
proc ::measure::decisions {rows start period count offset supply {column 1}} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + $index * $period + $offset}]
        lappend result [level [at $rows $time $column] $supply]
    }
    return $result
}

# CODES
# Ideal code of a differential input: floor((vd + FS/2) / LSB), clamped, with FS = 2 (VREFP - VREFN).
proc ::measure::ideal_code {vd span} {
    set full_scale [expr {2.0 * $span}]
    set lsb [expr {$full_scale / 256.0}]
    set code [expr {int(floor(($vd + $full_scale / 2.0) / $lsb))}]
    return [expr {max(0, min(255, $code))}]
}

# Distance in LSB from the input to the nearest code transition.
proc ::measure::transition_distance {vd span} {
    set full_scale [expr {2.0 * $span}]
    set position [expr {($vd + $full_scale / 2.0) / ($full_scale / 256.0)}]
    return [expr {abs($position - round($position))}]
}

# Code from bits given MSB first.
proc ::measure::code {bits} {
    if {[llength $bits] != 8} {
        error "a code needs 8 bits, got '$bits'"
    }
    set value 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "bit '$bit' is not 0 or 1"
        }
        set value [expr {$value * 2 + $bit}]
    }
    return $value
}

# CROSSINGS
# Times at which a column crosses a level, each with its direction (1 rising, 0 falling),
# interpolated between samples.
proc ::measure::crossings {rows level {column 1}} {
    set result {}
    set previous_time [lindex $rows 0 0]
    set previous [lindex $rows 0 $column]
    foreach row [lrange $rows 1 end] {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {($previous < $level) != ($value < $level)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend result [list [expr {$previous_time + $fraction * ($time - $previous_time)}] \
                [expr {$value >= $level}]]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Delay of each decision: from the first rise of the trigger column in each cycle to the
# first change of the target column after it in the same cycle. A cycle whose target does
# not change gives an empty delay, and a cycle with no trigger is an error.
proc ::measure::decision_delays {rows start period count level trigger target} {
    set begins {}
    for {set index 0} {$index < $count} {incr index} {
        lappend begins [expr {$start + $index * $period}]
    }
    return [cycle_delays $rows $begins $period $level $trigger $target]
}

# The same for cycles that start at the given times, each one period long
proc ::measure::cycle_delays {rows begins period level trigger target} {
    set triggers [crossings $rows $level $trigger]
    set changes [crossings $rows $level $target]
    set delays {}
    foreach begin $begins {
        set end [expr {$begin + $period}]
        set edge ""
        foreach crossing $triggers {
            lassign $crossing time rising
            if {$rising && $time >= $begin && $time < $end} {
                set edge $time
                break
            }
        }
        if {$edge eq ""} {
            error "no rising trigger in the cycle from [expr {$begin * 1e9}] to [expr {$end * 1e9}] ns"
        }
        set delay ""
        foreach crossing $changes {
            set time [lindex $crossing 0]
            if {$time > $edge && $time < $end} {
                set delay [expr {$time - $edge}]
                break
            }
        }
        lappend delays $delay
    }
    return $delays
}
