# Trim, then eight DC inputs through the whole converter.

source [file join [file dirname [info script]] lib trimming.tcl]
source [file join [file dirname [info script]] lib converter.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

# TRIM
set trimmed [trimming::run $folder $header $netlist $vdd]
comparator::close [dict get $trimmed handle]
set code [dict get $trimmed code]
puts "trim_code = $code"
puts "noise_uv = [format %.1f [expr {[dict get $trimmed sigma] * 1e6}]]"
puts "trim_unresolved = [dict get $trimmed unresolved]"

# CONVERSIONS
set inputs [converter::dc_inputs]
set codes [converter::codes $folder $header $netlist $vdd $code $inputs]
set worst 0
foreach input $inputs got $codes k {0 1 2 3 4 5 6 7} {
    set ideal [measure::ideal_code $input 1.0]
    set error [expr {abs($got - $ideal)}]
    set worst [expr {max($worst, $error)}]
    puts "input${k}_mv = [format %.1f [expr {$input * 1e3}]]"
    puts "code$k = $got"
    puts "ideal$k = $ideal"
    puts "distance${k}_lsb = [format %.3f [measure::transition_distance $input 1.0]]"
}
puts "code_error_lsb = $worst"
