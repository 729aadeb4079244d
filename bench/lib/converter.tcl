# The whole converter with its SAR logic, one conversion for each DC input.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval ::converter {
    variable bench [file normalize [file join [file dirname [info script]] .. converter.sp]]
    variable conversion 80e-9
    # The logic leaves its code 1.3 ns after the edge at 84 + 80 n ns, for one cycle.
    variable first_code 89e-9
}

# Eight inputs across the range, as in the specification
proc ::converter::dc_inputs {} {
    set inputs {}
    for {set k 0} {$k < 8} {incr k} {
        lappend inputs [expr {-0.95 + $k * 1.9 / 7}]
    }
    return $inputs
}

# Input k is held from the middle of conversion k-1 to the middle of conversion k.
proc ::converter::input_source {inputs} {
    variable conversion
    set points [list 0 [lindex $inputs 0]]
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        set change [expr {60e-9 + ($k - 1) * $conversion}]
        lappend points $change [lindex $inputs [expr {$k - 1}]] [expr {$change + 1e-9}] [lindex $inputs $k]
    }
    return "Vvd vd 0 pwl([join $points])"
}

proc ::converter::trim_parameters {code} {
    set words {}
    foreach bit {4 3 2 1 0} value [deck::trim_bits $code] {
        lappend words "trim$bit=$value"
    }
    return ".param [join $words]"
}

proc ::converter::codes {folder header netlist vdd code inputs} {
    return [convert $folder $header $netlist $vdd $code [input_source $inputs] [llength $inputs]]
}

# Codes of count conversions of the input that the source line gives as Vvd
proc ::converter::convert {folder header netlist vdd code source count} {
    variable bench
    variable conversion
    variable first_code
    set stop [expr {$first_code + ($count - 1) * $conversion + 2e-9}]
    set table [file join $folder codes.txt]
    file delete $table
    set vectors {v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(data_valid)}
    set deck [file join $folder converter.sp]
    deck::write $deck "Mayarc converter" [list \
        ".include [list $header]" \
        ".include [list $netlist]" \
        [deck::inline $bench] \
        [trim_parameters $code] \
        $source \
        ".save [join $vectors]" \
        ".control" \
        "set wr_singlescale" \
        "tran 20p $stop" \
        "wrdata $table [join $vectors]" \
        ".endc"]
    deck::run $deck [file join $folder converter.log]

    set rows [measure::read_table $table 10]
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$first_code + $k * $conversion}]
        if {[measure::level [measure::at $rows $time 9] $vdd] != 1} {
            error "DATA_VALID is low at [expr {$time * 1e9}] ns, where conversion $k should end"
        }
        set bits {}
        for {set column 1} {$column <= 8} {incr column} {
            lappend bits [measure::level [measure::at $rows $time $column] $vdd]
        }
        lappend codes [measure::code $bits]
    }
    return $codes
}
