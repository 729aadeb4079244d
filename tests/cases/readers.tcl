namespace eval readers {
    variable reads 0
}

# FAULTLESS
proc readers::none {code count} {
    variable reads
    incr reads
    return [comparator::read $code $count]
}

# GARBLED READINGS
# one decision short at every reading
proc readers::short {code count} {
    return [lrange [none $code $count] 1 end]
}

# one decision too many
proc readers::long {code count} {
    return [concat [none $code $count] 0]
}

proc readers::empty {code count} {
    return {}
}

# a 2 in place of the last decision
proc readers::two {code count} {
    return [lreplace [none $code $count] end end 2]
}

proc readers::text {code count} {
    return [lreplace [none $code $count] end end timeout]
}

proc readers::unbalanced {code count} {
    return "[none $code $count] \{"
}

proc readers::fails {code count} {
    error "no response from the tester"
}

# QUIET COMPARATORS
# Saturated until 192 decisions have been read at code -1, then one zero in
# each later reading there, so the nearer code shows in the fourth batch of 64.
proc readers::late {code count} {
    variable reads
    variable seen
    incr reads
    if {![info exists seen($code)]} {
        set seen($code) 0
    }
    set decisions [lrepeat $count [expr {$code < 0 ? 1 : 0}]]
    if {$code == -1 && $seen($code) >= 192} {
        lset decisions 0 0
    }
    incr seen($code) $count
    return $decisions
}

# all ones below zero, all zeros from zero up, for ever
proc readers::saturated {code count} {
    variable reads
    incr reads
    return [lrepeat $count [expr {$code < 0 ? 1 : 0}]]
}
