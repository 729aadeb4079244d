# Thresholds of the trim session's bisection on its time step and on half of it.

source [file join [file dirname [info script]] lib comparator.tcl]

set folder $env(SIGNOFF_DIR)
set codes {-1 0 1}
set steps [list $comparator::max_step [format %gp [expr {[string trimright $comparator::max_step p] / 2.0}]]]

foreach step $steps {
    set run [file join $folder [string map {. _} $step]]
    file mkdir $run
    set handle [comparator::open $run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $step]
    foreach code $codes {
        comparator::set_code $handle $code
        dict set thresholds $step $code [comparator::offset $handle]
    }
    comparator::close $handle
}

set shift 0
foreach code $codes {
    set name [string map {- m} $code]
    if {$code > 0} {
        set name p$code
    }
    set full [dict get $thresholds [lindex $steps 0] $code]
    set half [dict get $thresholds [lindex $steps 1] $code]
    puts "threshold_${name}_mv = [format %.4f [expr {$full * 1e3}]]"
    puts "half_step_threshold_${name}_mv = [format %.4f [expr {$half * 1e3}]]"
    set shift [expr {max($shift, abs($full - $half))}]
}
puts "max_step_ps = [string trimright [lindex $steps 0] p]"
puts "shift_mv = [format %.4f [expr {$shift * 1e3}]]"
