# The SAR logic's self-checking bench around the model (Verilator), then its reset test (Icarus).

source [file join [file dirname [info script]] lib logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set sources [lmap name {model/mayarc_params.sv model/sampler_model.sv model/cdac_model.sv
    model/comparator_model.sv model/mayarc_model.sv rtl/sar_logic.sv bench/sar_logic_tb.sv} {
    file join $root $name
}]

# LOGIC BENCH
if {[catch {exec verilator --binary --timing -O2 -Wno-fatal --timescale 1ps/1ps \
        --top-module sar_logic_tb -I[file join $root bench] -Mdir [file join $folder obj] -o ../sar_logic_tb \
        {*}$sources > [file join $folder verilator.log] 2>@1} message]} {
    error "verilator failed: $message (see [file join $folder verilator.log])"
}
if {[catch {exec [file join $folder sar_logic_tb] 2>@1} output]} {
    error "the logic bench failed: $output"
}
set handle [open [file join $folder sar_logic_tb.log] w]
puts $handle $output
close $handle
set failures ""
set conversions ""
foreach line [split $output \n] {
    regexp {^failures = (\d+)$} $line -> failures
    regexp {^conversions = (\d+)$} $line -> conversions
}
if {$failures eq "" || $conversions eq ""} {
    error "the logic bench printed no count of failures or conversions"
}
puts "conversions = $conversions"
puts "failures = $failures"

# RESET TEST
puts "unknown_outputs = [logic::reset_test [file join $root rtl sar_logic.sv] $folder]"
