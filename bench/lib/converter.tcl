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

# SESSION
# The whole converter in one interactive ngspice, one continuous transient. Each read
# appends the inputs of its conversions to the input source and resumes to the last one,
# so the logic keeps converting and the operating point is solved once.

proc ::converter::open_session {folder header netlist vdd} {
    variable bench
    set deck [file join $folder converter_session.sp]
    deck::write $deck "Mayarc converter under the production trim" [list \
        ".include [list $header]" \
        ".include [list $netlist]" \
        [deck::inline $bench] \
        [trim_parameters 0] \
        "Vvd vd 0 pwl(0 0 1n 0)" \
        ".save v(data7) v(data_valid)"]
    set session [session::open $deck [file join $folder converter_session.log]]
    return [dict create session $session vdd $vdd next 0 points {0 0} running 0 level 0.0]
}

proc ::converter::close_session {handle} {
    session::close [dict get $handle session]
}

# Converts each input level of the list once, conversion after conversion, and returns
# DATA[7] of each. Input k is set 20 ns before the edge that samples it.
proc ::converter::msb_decisions {handleName levels} {
    upvar 1 $handleName handle
    variable conversion
    variable first_code
    if {![llength $levels]} {
        error "no input levels to convert"
    }
    set session [dict get $handle session]
    set vdd [dict get $handle vdd]
    set next [dict get $handle next]
    set points [dict get $handle points]
    set previous [dict get $handle level]
    set index $next
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "input level '$level' is not a number"
        }
        set change [expr {$index * $conversion + 0.5e-9}]
        lappend points [format %.6e $change] $previous [format %.6e [expr {$change + 0.1e-9}]] $level
        set previous $level
        incr index
    }
    session::command $session "alter @vvd\[pwl\] = \[ [join $points] \]"
    set last [expr {$next + [llength $levels] - 1}]
    set stop [expr {$first_code + $last * $conversion + 0.5e-9}]
    session::command $session "stop when time = [format %.6e $stop]"
    if {[dict get $handle running]} {
        session::command $session "resume"
    } else {
        session::command $session "tran 20p 1e-3 0 20p"
        dict set handle running 1
    }
    set bits {}
    for {set index $next} {$index <= $last} {incr index} {
        set time [expr {$first_code + $index * $conversion}]
        set lines [session::command $session "meas tran msb_level find v(data7) at=[format %.6e $time]"]
        set valid [session::command $session "meas tran valid_level find v(data_valid) at=[format %.6e $time]"]
        if {[measure::level [session::value $valid valid_level] $vdd] != 1} {
            error "DATA_VALID is low at [expr {$time * 1e9}] ns, where conversion $index should end"
        }
        lappend bits [measure::level [session::value $lines msb_level] $vdd]
    }
    dict set handle next [expr {$last + 1}]
    dict set handle points $points
    dict set handle level $previous
    return $bits
}

proc ::converter::set_trim {handle code} {
    set vdd [dict get $handle vdd]
    foreach bit {4 3 2 1 0} value [deck::trim_bits $code] {
        session::command [dict get $handle session] "alter vtrim$bit dc=[expr {$value ? $vdd : 0}]"
    }
}
