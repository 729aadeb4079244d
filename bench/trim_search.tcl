# Production trim procedure against the comparator, then the offset left at its code.

source [file join [file dirname [info script]] lib trimming.tcl]

# Optional scale on the estimated noise, for a comparator quieter than its estimate
set noise_scale [expr {[llength $argv] ? [lindex $argv 0] : 1.0}]
if {![string is double -strict $noise_scale] || $noise_scale <= 0} {
    error "noise scale '$noise_scale' must be a positive number"
}

set folder $env(SIGNOFF_DIR)
set trimmed [trimming::run $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $noise_scale]
set handle [dict get $trimmed handle]
set residual [comparator::residual $handle]
comparator::close $handle

puts "trim_code = [dict get $trimmed code]"
puts "noise_uv = [format %.1f [expr {[dict get $trimmed sigma] * 1e6}]]"
puts "trim_unresolved = [dict get $trimmed unresolved]"
puts "residual_mv = [format %.3f [expr {abs($residual) * 1e3}]]"
