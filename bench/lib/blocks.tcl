source [file join [file dirname [info script]] deck.tcl]

namespace eval ::blocks {
    variable groups {7 6 5 4 3 2 1 0 dummy}
    variable nominal {7 128 6 64 5 32 4 16 3 8 2 4 1 2 0 1 dummy 1}
    variable weights_bench [file normalize [file join [file dirname [info script]] .. dac_weights.sp]]
    variable track_bench [file normalize [file join [file dirname [info script]] .. sampler_track.sp]]
    variable levels 21
    variable level_step 0.05
}

proc ::blocks::supply {vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a voltage"
    }
}

proc ::blocks::readable {args} {
    foreach file $args {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
}

# One batch run of a project deck after the header and the cells
proc ::blocks::simulate {folder name title header netlist bench} {
    readable $header $netlist $bench
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    deck::write $deck $title [list ".include [list $header]" ".include [list $netlist]" [deck::inline $bench]]
    return [list $deck $log [deck::run $deck $log]]
}

proc ::blocks::figure {lines name deck log} {
    if {[catch {session::value $lines $name} number]} {
        error "[file tail $deck]: $number (see $log)"
    }
    return $number
}

proc ::blocks::write_table {path heading rows} {
    set handle [open $path w]
    puts $handle $heading
    foreach row $rows {
        puts $handle [join $row "  "]
    }
    close $handle
}

# DAC WEIGHTS
# Capacitance in farads from each top plate to each group's bottom plate, and to everything
# (top). Both arrays are in hold with their drivers enabled.
proc ::blocks::dac_weights {folder header netlist vdd} {
    variable groups
    variable weights_bench
    supply $vdd
    lassign [simulate $folder dac_weights "dac weights" $header $netlist $weights_bench] deck log lines

    set result {}
    set rows {}
    foreach group [concat $groups top] {
        set row [list $group]
        foreach side {p n} {
            set name [expr {[string is integer $group] ? "cap_${side}_b$group" : "cap_${side}_$group"}]
            set value [figure $lines $name $deck $log]
            if {$value < 1e-16 || $value > 1e-10} {
                error "[file tail $deck]: $name of $value F is not plausible (see $log)"
            }
            dict set result $side $group $value
            lappend row $value
        }
        lappend rows $row
    }

    # The top plate must hold at least its own groups.
    foreach side {p n} {
        set sum 0.0
        foreach group $groups {
            set sum [expr {$sum + [dict get $result $side $group]}]
        }
        set top [dict get $result $side top]
        if {$top < 0.999 * $sum || $top > 2.0 * $sum} {
            error "[file tail $deck]: top plate $side of $top F against $sum F in its groups is not plausible (see $log)"
        }
    }

    write_table [file join $folder dac_weights.txt] "group  p_F  n_F" $rows
    return $result
}

# SAMPLER LAG
# Lag in seconds of each group's capacitor voltage behind the input while tracking, averaged
# over the groups with capacitance weights, at each input level. Weights are one side of a
# dac_weights result, or the nominal unit counts.
proc ::blocks::sampler_lag {folder header netlist vdd {weights ""}} {
    variable groups
    variable nominal
    variable track_bench
    variable levels
    variable level_step
    supply $vdd
    if {$weights eq ""} {
        set weights $nominal
    }
    set total 0.0
    foreach group $groups {
        if {[catch {dict get $weights $group} weight] || ![string is double -strict $weight] || $weight <= 0} {
            error "no positive weight for group $group in '$weights'"
        }
        set total [expr {$total + $weight}]
    }
    lassign [simulate $folder sampler_track "sampler tracking" $header $netlist $track_bench] deck log lines

    set result {}
    set low [expr {$vdd / 2.0 - $level_step * ($levels - 1) / 2.0}]
    for {set step 0} {$step < $levels} {incr step} {
        set level [figure $lines level_$step $deck $log]
        set expected [expr {$low + $level_step * $step}]
        if {abs($level - $expected) > 1e-6} {
            error "[file tail $deck]: level $step is $level V, not [format %.4g $expected] V (see $log)"
        }
        set sum 0.0
        foreach group $groups {
            set node [expr {$group eq "dummy" ? "bd" : "b$group"}]
            set lag [figure $lines lag_${step}_$node $deck $log]
            if {$lag <= 0 || $lag > 5e-9} {
                error "[file tail $deck]: lag of $lag s at $node, level $level V, is not plausible (see $log)"
            }
            set sum [expr {$sum + [dict get $weights $group] * $lag}]
        }
        lappend result [list $level [expr {$sum / $total}]]
    }

    write_table [file join $folder sampler_lag.txt] "level_V  lag_s" $result
    return $result
}
