# Decks written by the command benches.

source [file join [file dirname [info script]] session.tcl]

namespace eval ::deck {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# A project file with its project includes read in and $ROOT filled, as the sign-off command
# does for its own decks. Kit model lines never occur in these files.
proc ::deck::inline {path {depth 0}} {
    variable root
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc\w*\s+['\"]?([^'\"\s]+)} $line -> name]} {
            set other [file join [file dirname $path] $name]
            lappend lines "* from $name" [inline $other [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# TRIM4 to TRIM0 of a two's-complement code, TRIM4 the sign
proc ::deck::trim_bits {code} {
    if {![string is integer -strict $code] || $code < -16 || $code > 15} {
        error "trim code '$code' is outside -16 to +15"
    }
    set bits {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {(($code & 31) >> $bit) & 1}]
    }
    return $bits
}

proc ::deck::write {path title parts} {
    set handle [open $path w]
    puts $handle "* $title"
    foreach part $parts {
        puts $handle $part
    }
    puts $handle ".end"
    close $handle
}

# A batch run whose log must hold no error line. ngspice writes the log itself, because its
# buffered output and the kit's warnings on stderr interleave and cut result lines when both
# go through one redirection.
proc ::deck::run {deck log} {
    file delete $log
    if {[catch {exec ngspice -b -o $log $deck > /dev/null} message]} {
        error "ngspice failed on [file tail $deck]: $message (see $log)"
    }
    if {![file readable $log]} {
        error "ngspice wrote no log for [file tail $deck]"
    }
    set handle [open $log r]
    set lines [split [read $handle] \n]
    close $handle
    if {[catch {session::check [file tail $deck] $lines} message]} {
        error "$message (see $log)"
    }
    return $lines
}
