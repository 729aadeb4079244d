# Block figures for the real-number model, from simulations at one corner and sample.

source [file join [file dirname [info script]] comparator.tcl]

namespace eval ::characterise {
    # Input beyond the threshold for the delay run, in volts
    variable magnitudes {0.5e-3 1e-3 2e-3 4e-3 8e-3 16e-3 32e-3 64e-3 128e-3 256e-3}
}

# Offset at trim codes 0 and +15, .noise estimate of the input noise, and the delay against
# input at code 0, on the comparator group with its sample's mismatch.
proc ::characterise::comparator {folder header netlist vdd} {
    variable magnitudes
    set density [comparator::noise_density $folder $header $netlist]
    set handle [comparator::open $folder $header $netlist $vdd]
    set failed [catch {
        set sigma [comparator::noise_sigma $density [comparator::integration_time $handle]]

        # OFFSET AND TRIM STEP
        set offset [comparator::offset $handle -0.048 0.048 11]
        comparator::set_code $handle 15
        set offset_high [comparator::offset $handle -0.128 0.128 11]
        comparator::set_code $handle 0

        # DELAY AGAINST INPUT
        # Each magnitude is decided above and then below the threshold.
        set inputs [list [expr {$offset - [lindex $magnitudes 0]}]]
        foreach magnitude $magnitudes {
            lappend inputs [expr {$offset + $magnitude}] [expr {$offset - $magnitude}]
        }
        set timing [comparator::delays $handle $inputs]
    } message options]
    comparator::close $handle
    if {$failed} {
        return -options $options $message
    }

    set delays [lmap pair [dict get $timing delays] {
        lassign $pair input delay
        list [expr {$input - $offset}] $delay
    }]
    return [dict create \
        offset $offset \
        offset_high $offset_high \
        step [expr {($offset_high - $offset) / 15.0}] \
        noise $sigma \
        delays $delays \
        clock_delay [dict get $timing clock_delay]]
}
