# A coherent sine near Nyquist through the transistor converter and through the model, on the same input and seed.

source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib converter.tcl]
source [file join [file dirname [info script]] lib spectrum.tcl]

set folder $env(SIGNOFF_DIR)
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
set vdd $env(SIGNOFF_VDD)

# A short record, because each conversion on transistors takes about 15 CPU-seconds
set count [expr {[llength $argv] ? [lindex $argv 0] : 64}]
set spectrum::shortest 64
set bin [spectrum::signal_bin $count 0.5]
set amplitude [expr {pow(10.0, -0.5 / 20.0)}]
set frequency [expr {$bin / ($count * $converter::conversion)}]

# MODEL
set figures [model::characterise $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd]
set params [dict get $figures params]
set code [model::trim $params $seed]
set model_codes [model::sine_codes $params $code $seed $count $bin $amplitude]
set model_result [spectrum::measure $model_codes]

# TRANSISTORS
set source "Vvd vd 0 sin(0 $amplitude $frequency)"
set transistor_codes [converter::convert $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $code $source $count]
set transistor_result [spectrum::measure $transistor_codes]

foreach {name codes} [list model $model_codes transistor $transistor_codes] {
    set handle [open [file join $folder ${name}_codes.txt] w]
    puts $handle [join $codes \n]
    close $handle
}
puts "trim_code = $code"
puts "record = $count"
puts "signal_bin = $bin"
foreach {name result} [list model $model_result transistor $transistor_result] {
    puts "${name}_spur_dbc = [format %.2f [dict get $result spur_dbc]]"
    puts "${name}_sndr_db = [format %.2f [dict get $result sndr_db]]"
}
