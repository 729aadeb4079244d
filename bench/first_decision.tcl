# Threshold of the first decision of a conversion against the steady threshold.

source [file join [file dirname [info script]] lib comparator.tcl]

set folder $env(SIGNOFF_DIR)
set handle [comparator::open $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)]

# The steady threshold comes from +-128 mV in 14 steps, as in trim_range. The first decision's
# bisection then spans +-2 mV around it in 8 steps, on the same 0.0156 mV grid, and falls back
# to +-16 mV in 11 steps when its threshold lies outside.
set shift 0
foreach code {-16 0 15} name {m16 0 p15} {
    comparator::set_code $handle $code
    set steady [comparator::offset $handle -0.128 0.128 14]
    try {
        set first [comparator::offset $handle [expr {$steady - 0.002}] [expr {$steady + 0.002}] 8 first]
    } trap {COMPARATOR RANGE} {} {
        set first [comparator::offset $handle [expr {$steady - 0.016}] [expr {$steady + 0.016}] 11 first]
    }
    puts "steady_${name}_mv = [format %.4f [expr {$steady * 1e3}]]"
    puts "first_${name}_mv = [format %.4f [expr {$first * 1e3}]]"
    set shift [expr {max($shift, abs($first - $steady))}]
}
comparator::close $handle
puts "first_shift_mv = [format %.4f [expr {$shift * 1e3}]]"
