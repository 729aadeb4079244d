# The model and the transistor converter on the eight DC inputs, both at the model's trim code.

source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib converter.tcl]

set folder $env(SIGNOFF_DIR)
# A run on nominal devices has no seed of its own; the model's noise then draws from seed 1.
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
set vdd $env(SIGNOFF_VDD)

# CHARACTERISATION AND TRIM
set figures [model::characterise $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd]
set params [dict get $figures params]
set code [model::trim $params $seed]
puts "trim_code = $code"

# CONVERSIONS
set inputs [converter::dc_inputs]
set model_codes [model::dc_codes $params $folder $code $seed $inputs]
set transistor_codes [converter::codes $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $code $inputs]
set worst 0
foreach input $inputs model $model_codes transistor $transistor_codes k {0 1 2 3 4 5 6 7} {
    puts "input${k}_mv = [format %.1f [expr {$input * 1e3}]]"
    puts "model$k = $model"
    puts "transistor$k = $transistor"
    set worst [expr {max($worst, abs($model - $transistor))}]
}
puts "code_diff_lsb = $worst"
