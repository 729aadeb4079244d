# The real-number model: its parameters from block simulations, and runs of its binary.

source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] .. .. trim trim.tcl]

namespace eval ::model {
    variable binary [file normalize [file join [file dirname [info script]] .. .. build model model_tb]]
    variable reads 0
}

# CHARACTERISATION
# Comparator, DAC and sampler at the run's corner and sample. Writes the parameter file
# and the delay table, and returns the comparator's figures with the file's path.
proc ::model::characterise {folder header netlist vdd} {
    set comparator [characterise::comparator $folder $header $netlist $vdd]
    set dac [blocks::dac_weights $folder $header $netlist $vdd]
    set lag [blocks::sampler_lag $folder $header $netlist $vdd]

    set path [file join $folder model.params]
    set handle [open $path w]
    puts $handle "vdd $vdd"
    foreach key {clock_delay offset step noise} {
        puts $handle "$key [dict get $comparator $key]"
    }
    # positive inputs first, each sign in rising magnitude
    foreach sign {1 -1} {
        foreach pair [lsort -real -index 0 [dict get $comparator delays]] {
            lassign $pair input delay
            if {$input * $sign > 0} {
                puts $handle "delay $input $delay"
            }
        }
    }
    foreach pair $lag {
        puts $handle "lag [lindex $pair 0] [lindex $pair 1]"
    }
    foreach side {p n} {
        foreach {group index} {7 7 6 6 5 5 4 4 3 3 2 2 1 1 0 0 dummy 8} {
            puts $handle "cap $side $index [dict get $dac $side $group]"
        }
        puts $handle "top $side [dict get $dac $side top]"
    }
    close $handle

    set handle [open [file join $folder delay.txt] w]
    puts $handle "# input_mv delay_ns"
    foreach pair [lsort -real -index 0 [dict get $comparator delays]] {
        lassign $pair input delay
        puts $handle [format "%.4f %.4f" [expr {$input * 1e3}] [expr {$delay * 1e9}]]
    }
    close $handle
    return [dict merge $comparator [dict create params $path]]
}

# RUNS
proc ::model::run {params arguments} {
    variable binary
    if {![file executable $binary]} {
        error "the model binary $binary is missing (make model)"
    }
    if {[catch {exec $binary +params=$params {*}$arguments 2>@1} output]} {
        error "the model failed: $output"
    }
    return [split $output \n]
}

# Values of the lines that start with key, each a whole number
proc ::model::values {lines key} {
    set values {}
    foreach line $lines {
        if {[lindex $line 0] eq $key} {
            set value [lindex $line 1]
            if {[llength $line] != 2 || ![string is integer -strict $value]} {
                error "the model printed a garbled line '$line'"
            }
            lappend values $value
        }
    }
    return $values
}

# Reader for the trim procedure: DATA[7] of count conversions with the inputs shorted.
# Every reading draws its own noise.
proc ::model::reader {params seed code count} {
    variable reads
    incr reads
    set lines [run $params [list +mode=trim +code=$code +count=$count +seed=[expr {$seed * 1000 + $reads}]]]
    return [values $lines decision]
}

proc ::model::trim {params seed} {
    return [trim::search [list ::model::reader $params $seed]]
}

# Codes for DC differential inputs, one conversion each
proc ::model::dc_codes {params folder code seed inputs} {
    set path [file join $folder model_inputs.txt]
    set handle [open $path w]
    puts $handle [join $inputs \n]
    close $handle
    set codes [values [run $params [list +mode=dc +inputs=$path +code=$code +seed=$seed]] code]
    if {[llength $codes] != [llength $inputs]} {
        error "the model gave [llength $codes] codes for [llength $inputs] inputs"
    }
    return $codes
}

# Codes of a coherent sine of amplitude volts differential in the given bin of count samples
proc ::model::sine_codes {params code seed count bin amplitude} {
    set codes [values [run $params [list +mode=sine +count=$count +bin=$bin +amplitude=$amplitude +code=$code +seed=$seed]] code]
    if {[llength $codes] != $count} {
        error "the model gave [llength $codes] codes, $count expected"
    }
    return $codes
}
