package require Tcl 8.6
package provide trim 1.0

namespace eval trim {
    variable lowest -16
    variable highest 15
    variable tally [dict create]    ;# code -> {ones decisions}
    variable status resolved
    namespace export search counts status
}

# Read decisions at one code and return how many are ones. A short, long or
# garbled reading stops the search, because a zero in its place would move the
# chosen code.
proc trim::ones {reader code count} {
    if {[catch {{*}$reader $code $count} decisions]} {
        return -code error -errorcode {TRIM READER} \
            "trim: reader failed at code $code: $decisions"
    }
    if {[catch {llength $decisions} length]} {
        return -code error -errorcode {TRIM READING} \
            "trim: reading at code $code is not a list: $decisions"
    }
    if {$length != $count} {
        return -code error -errorcode {TRIM READING} \
            "trim: reading at code $code has $length decisions, $count expected"
    }
    set ones 0
    foreach decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            return -code error -errorcode {TRIM READING} \
                "trim: reading at code $code holds \"$decision\", not 0 or 1"
        }
        incr ones $decision
    }
    return $ones
}

proc trim::count {reader code count} {
    variable tally
    set ones [ones $reader $code $count]
    if {[dict exists $tally $code]} {
        lassign [dict get $tally $code] before total
        dict set tally $code [list [expr {$before + $ones}] [expr {$total + $count}]]
    } else {
        dict set tally $code [list $ones $count]
    }
}

# Compare how far the fractions of ones at two codes lie from one half:
# -1 when the first is nearer, 0 when they are equally far, 1 otherwise.
proc trim::nearer {code other} {
    variable tally
    lassign [dict get $tally $code] ones total
    lassign [dict get $tally $other] other_ones other_total
    set distance [expr {abs(2 * $ones - $total) * $other_total}]
    set other_distance [expr {abs(2 * $other_ones - $other_total) * $total}]
    return [expr {($distance > $other_distance) - ($distance < $other_distance)}]
}

proc trim::mostly_ones {code} {
    variable tally
    lassign [dict get $tally $code] ones total
    return [expr {2 * $ones >= $total}]
}

proc trim::counts {} {
    variable tally
    return $tally
}

# resolved, or unresolved where the counts could not tell the nearer code
proc trim::status {} {
    variable status
    return $status
}

proc trim::search {reader args} {
    variable lowest
    variable highest
    variable tally
    variable status

    # OPTIONS
    set options [dict create -count 64 -votes 5 -limit 256]
    if {[llength $args] % 2} {
        return -code error -errorcode {TRIM USAGE} "trim: option \"[lindex $args end]\" has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            return -code error -errorcode {TRIM USAGE} \
                "trim: unknown option \"$name\", expected one of [dict keys $options]"
        }
        if {![string is integer -strict $value] || $value < 1} {
            return -code error -errorcode {TRIM USAGE} "trim: $name must be a positive integer"
        }
        dict set options $name $value
    }
    set count [dict get $options -count]
    set votes [dict get $options -votes]
    set limit [dict get $options -limit]
    if {$votes % 2 == 0} {
        return -code error -errorcode {TRIM USAGE} "trim: -votes must be odd"
    }
    if {$limit < $count} {
        return -code error -errorcode {TRIM USAGE} "trim: -limit must be at least -count"
    }
    set tally [dict create]
    set status resolved

    # BISECTION ON MAJORITY VOTES
    set below $lowest
    set above $highest
    while {$above - $below > 1} {
        set middle [expr {($below + $above) / 2}]
        if {2 * [ones $reader $middle $votes] > $votes} {
            set below $middle
        } else {
            set above $middle
        }
    }

    # CHANGE OF SIGN ON FULL COUNTS
    # A wrong vote near balance is corrected by walking towards the change of
    # sign. The walk only moves one way, so it ends within the range.
    set code $below
    while 1 {
        foreach candidate [list $code [expr {$code + 1}]] {
            if {![dict exists $tally $candidate]} {
                count $reader $candidate $count
            }
        }
        if {![mostly_ones $code]} {
            if {$code == $lowest} {
                lassign [dict get $tally $code] ones total
                return -code error -errorcode {TRIM RANGE LOW} \
                    "trim: offset beyond the trim range, only $ones of $total decisions are ones at code $lowest"
            }
            incr code -1
        } elseif {[mostly_ones [expr {$code + 1}]]} {
            if {$code + 1 == $highest} {
                lassign [dict get $tally $highest] ones total
                return -code error -errorcode {TRIM RANGE HIGH} \
                    "trim: offset beyond the trim range, $ones of $total decisions are ones at code +$highest"
            }
            incr code
        } else {
            break
        }
    }
    set next [expr {$code + 1}]

    # NEARER CODE
    # Fractions equally far from one half, most often all ones against all
    # zeros, say nothing about which code is nearer, so both are counted again.
    # A comparator quieter than the step can stay saturated at both codes. Both
    # residuals then lie beyond the band that its noise resolves, and neither
    # code can be shown nearer, so the lower one is kept and reported unresolved.
    while {[nearer $code $next] == 0} {
        if {[lindex [dict get $tally $code] 1] + $count > $limit} {
            set status unresolved
            return $code
        }
        count $reader $code $count
        count $reader $next $count
    }
    if {[nearer $code $next] < 0} {
        return $code
    }
    return $next
}
