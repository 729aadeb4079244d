# Production trim procedure against the comparator, then the offset left at its code.

source [file join [file dirname [info script]] lib trimming.tcl]

set folder $env(SIGNOFF_DIR)
set trimmed [trimming::run $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)]
set handle [dict get $trimmed handle]
set residual [comparator::offset $handle]
comparator::close $handle

puts "trim_code = [dict get $trimmed code]"
puts "noise_uv = [format %.1f [expr {[dict get $trimmed sigma] * 1e6}]]"
puts "trim_unresolved = [dict get $trimmed unresolved]"
puts "residual_mv = [format %.3f [expr {abs($residual) * 1e3}]]"
