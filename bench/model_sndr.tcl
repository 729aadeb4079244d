# Block characterisation at the corner and sample, then the model trimmed and converting a sine near Nyquist.

source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib spectrum.tcl]

set folder $env(SIGNOFF_DIR)
# A run on nominal devices has no seed of its own; the model's noise then draws from seed 1.
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]

# Coherent record: 1024 conversions at 12.5 MS/s, the largest prime bin below Nyquist,
# at -0.5 dBFS of the 2 V differential full scale
set count 1024
set rate 12.5e6
set bin [spectrum::signal_bin $count 0.5]
set amplitude [expr {pow(10.0, -0.5 / 20.0)}]

# CHARACTERISATION
set figures [model::characterise $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)]
set params [dict get $figures params]

# TRIM
set code [model::trim $params $seed]

# SINE
set codes [model::sine_codes $params $code $seed $count $bin $amplitude]
set handle [open [file join $folder codes.txt] w]
puts $handle [join $codes \n]
close $handle
spectrum::write [file join $folder spectrum.txt] $codes $rate
set result [spectrum::measure $codes]

puts "offset_mv = [format %.3f [expr {[dict get $figures offset] * 1e3}]]"
puts "trim_step_mv = [format %.3f [expr {[dict get $figures step] * 1e3}]]"
puts "noise_uv = [format %.1f [expr {[dict get $figures noise] * 1e6}]]"
puts "trim_code = $code"
puts "signal_bin = [dict get $result signal_bin]"
puts "signal_dbfs = [format %.2f [dict get $result signal_dbfs]]"
puts "spur_bin = [dict get $result spur_bin]"
puts "spur_dbc = [format %.2f [dict get $result spur_dbc]]"
puts "floor_dbfs = [format %.2f [dict get $result floor_dbfs]]"
puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
