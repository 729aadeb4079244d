# The SAR logic's reset test in Icarus, and its OpenROAD flow with the readers of its reports.

namespace eval ::logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable liberty_dir {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib}
    variable corners {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

proc ::logic::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a program in a folder with its output in a log; a non-zero exit is an error that
# names the log.
proc ::logic::run_in {folder log command} {
    set here [pwd]
    cd $folder
    set failed [catch {exec -ignorestderr {*}$command >& $log} message]
    cd $here
    if {$failed} {
        error "[lindex $command 0] failed in $folder, see $log: $message"
    }
}

# RESET TEST
proc ::logic::unknown_outputs {text} {
    set lines [regexp -all -inline -line {^.*unknown_outputs.*$} $text]
    if {![llength $lines]} {
        error "the reset test printed no unknown_outputs line"
    }
    if {[llength $lines] > 1} {
        error "the reset test printed [llength $lines] unknown_outputs lines"
    }
    if {![regexp {^unknown_outputs = ([0-9]+)$} [lindex $lines 0] -> count]} {
        error "garbled result line '[lindex $lines 0]'"
    }
    return [scan $count %d]
}

# Count of unknown output bits after reset, with rtl in place of the SAR logic.
proc ::logic::reset_test {rtl folder} {
    variable root
    set rtl [file normalize $rtl]
    if {![file isfile $rtl]} {
        error "no RTL file $rtl"
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set bench [file join $root bench sar_reset_tb.sv]
    run_in $folder compile.log [list iverilog -g2012 -o sar_reset_tb.vvp $bench $rtl]
    run_in $folder reset_test.log {vvp -n sar_reset_tb.vvp}
    return [unknown_outputs [read_text [file join $folder reset_test.log]]]
}

# FLOW
# The stock flow in folder/orfs; returns the folders of its results, reports and logs.
proc ::logic::flow {folder} {
    variable root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set work [file join [file normalize $folder] orfs]
    file delete -force $work
    file mkdir $work
    run_in $work [file join $work flow.log] [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish]

    set places {}
    foreach kind {results reports logs} {
        dict set places $kind [file join $work $kind sky130hd sar_logic base]
    }
    foreach name {6_final.odb 6_final.spef} {
        if {![file isfile [file join [dict get $places results] $name]]} {
            error "the flow wrote no $name"
        }
    }
    return $places
}

proc ::logic::liberty {corner} {
    variable liberty_dir
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    set path [file join [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $liberty_dir] [dict get $corners $corner]]
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    return $path
}

# One corner loaded at a time; returns the report's path.
proc ::logic::timing {places corner folder} {
    variable root
    set results [dict get $places results]
    set report [file join [file normalize $folder] timing_$corner.rpt]
    set ::env(TIMING_LIBERTY) [liberty $corner]
    set ::env(TIMING_ODB) [file join $results 6_final.odb]
    set ::env(TIMING_SPEF) [file join $results 6_final.spef]
    set ::env(TIMING_SDC) [file join $root flow sar_logic.sdc]
    run_in $folder $report [list openroad -no_init -no_splash -exit -threads 1 [file join $root flow timing.tcl]]
    return $report
}

# REPORT READERS
# Setup and hold slack in ns from the lines of report_worst_slack.
proc ::logic::slacks {report} {
    variable number
    set text [read_text $report]
    foreach {key kind} {max setup min hold} {
        set lines [regexp -all -inline -line "^worst slack $key.*\$" $text]
        if {[llength $lines] != 1} {
            error "$report: expected one 'worst slack $key' line, found [llength $lines]"
        }
        if {![regexp "^worst slack $key (\\S+)\$" [lindex $lines 0] -> value] || ![regexp $number $value]} {
            error "$report: garbled line '[lindex $lines 0]'"
        }
        dict set result $kind $value
    }
    # A port that the SDC names and the design lacks is only a warning, so every warning
    # from the timer fails the report.
    foreach line [split $text \n] {
        if {[regexp {^(\[(ERROR|WARNING) |Error:|Warning:)} $line]} {
            error "$report: $line"
        }
    }
    return $result
}

# Violations in the detailed router's DRC report, which is empty when the route is clean.
proc ::logic::route_violations {report} {
    set count 0
    set boxes 0
    foreach line [split [read_text $report] \n] {
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {[regexp {^\s+bbox = \(} $line]} {
            incr boxes
        } elseif {![regexp {^\s+(srcs|comment):} $line] && [string trim $line] ne ""} {
            error "$report: unexpected line '$line'"
        }
    }
    if {$boxes != $count} {
        error "$report: $count violations but $boxes boxes"
    }
    return $count
}
