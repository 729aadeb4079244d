# One interactive ngspice process, driven through a pipe.

namespace eval ::session {
    variable marker "@@session-ready@@"
}

# Circuits are never reloaded here: reset, alterparam and mc_source end a piped ngspice,
# so parameters change by alter on sources, which also keeps the sample's mismatch.
proc ::session::open {deck log} {
    set pipe [::open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $pipe -buffering line -translation lf
    set logfile [::open $log w]
    set handle [dict create pipe $pipe log $logfile]
    command $handle "set num_threads=1"
    return $handle
}

proc ::session::command {handle text} {
    variable marker
    set pipe [dict get $handle pipe]
    set log [dict get $handle log]
    puts $pipe $text
    puts $pipe "echo $marker"
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[string first $marker $line] >= 0 && ![string match "*echo $marker*" $line]} {
            flush $log
            check $text $lines
            return $lines
        }
        lappend lines $line
    }
    flush $log
    error "ngspice ended during '$text'"
}

proc ::session::check {text lines} {
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|failed!?\s*$} $line]} {
            error "ngspice failed during '$text': [string trim $line]"
        }
    }
}

# The value of one meas or print line, 'name = number'.
proc ::session::value {lines name} {
    foreach line $lines {
        if {[regexp -nocase "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> number]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number]} {
                error "ngspice gave '$number' for $name"
            }
            return $number
        }
    }
    error "ngspice printed no value for $name"
}

proc ::session::close {handle} {
    set pipe [dict get $handle pipe]
    puts $pipe "quit"
    catch {flush $pipe}
    while {[gets $pipe line] >= 0} {
        puts [dict get $handle log] $line
    }
    catch {::close $pipe}
    ::close [dict get $handle log]
}
