# Magic sky130 script: places and wires trim_array, then writes trim_array.mag and .gds

drc off
snap internal
load trim_array -force
box 0 0 0 0

# DRAWING HELPERS

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {x y size} {
    set half [expr {$size / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc mcon {x y} {
    centred $x $y 0.17
    sky130::mcon_draw
}

proc via1 {x y} {
    centred $x $y 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32
    sky130::via3_draw
}

# Tap ring on the centre lines x1 y1 x2 y2, with first metal over its local interconnect
proc tap_ring {kind x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "p"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect metal1 [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
        rect mcon [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect metal1 [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
        rect mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
    }
}

# One device definition from the kit generator, placed later by its origin
proc device_cell {device args} {
    box 0 0 0 0
    set before [cellname list children trim_array]
    magic::gencell sky130::$device scratch {*}$args
    set cell ""
    foreach child [cellname list children trim_array] {
        if {[lsearch $before $child] < 0} {
            set cell $child
        }
    }
    select cell scratch
    delete
    return $cell
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc label_port {name layer x1 y1 x2 y2 side} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name $side $layer
    port make
}

# UNIT ARRAY

set unit_length 0.30
set unit_cell [device_cell sky130_fd_pr__nfet_01v8 w 0.42 l $unit_length nf 1 m 1 guard 0 topc 1 botc 0 \
    full_metal 1 viasrc 0 viadrn 0 viagate 0]

# source and drain contacts sit 0.35 um out from the gate's centre at L 0.24
set tie_half [expr {0.35 + ($unit_length - 0.24) / 2.0}]
set pitch_x 1.4
set pitch_y 1.3
set columns 18
set rows 6

proc column_x {c} {
    global pitch_x
    return [expr {$c * $pitch_x}]
}

proc row_y {r} {
    global pitch_y
    return [expr {-$r * $pitch_y}]
}

# Groups by column, mirrored about the centre, with every column holding OUTP units
# in rows 1 and 3 and OUTN units in rows 2 and 4. Rows alternate so that each net has
# one dummy row and three rows of the other net beside its own; with P N N P the outer
# OUTP rows faced the dummies and OUTP carried 1.1 fF more wiring than OUTN.
set column_group {- 4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4 -}
set row_side {- P N P N -}

proc control_net {group side} {
    if {$group == 4} {
        return [expr {$side eq "P" ? "TBAR4" : "TBUF4"}]
    }
    return [expr {$side eq "P" ? "TBUF$group" : "TBAR$group"}]
}

proc is_dummy {c r} {
    global column_group row_side
    set group [lindex $column_group $c]
    set side [lindex $row_side $r]
    if {$group eq "-" || $side eq "-"} {
        return 1
    }
    # group 0 has one unit a side, in rows 3 and 4
    if {$group == 0 && $r < 3} {
        return 1
    }
    return 0
}

set ring_left [expr {[column_x 0] - 1.0}]
set ring_right [expr {[column_x 17] + 1.0}]
set array_top [expr {[row_y 0] + 0.9}]
set array_bottom [expr {[row_y 5] - 0.9}]

# Strap from a unit's tied source and drain to the control track of its side
proc track_strap {x y side} {
    if {$side eq "P"} {
        rect metal1 [expr {$x - 0.53}] [expr {$y - 0.43}] [expr {$x + 0.145}] [expr {$y - 0.17}]
        via1 [expr {$x - 0.35}] [expr {$y - 0.30}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.43}] [expr {$x + 0.53}] [expr {$y - 0.17}]
        via1 [expr {$x + 0.35}] [expr {$y - 0.30}]
    }
}

# Units and dummies
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        place $unit_cell unit_${r}_$c $x $y
        set group [lindex $column_group $c]
        set side [lindex $row_side $r]

        if {![is_dummy $c $r]} {
            # source and drain tied, then to the control track of its side
            rect locali [expr {$x - $tie_half}] [expr {$y - 0.385}] [expr {$x + $tie_half}] [expr {$y - 0.215}]
            mcon $x [expr {$y + 0.33}]
            mcon $x [expr {$y - 0.30}]
            track_strap $x $y $side
            continue
        }

        # dummy: gate, source and drain on one plate
        rect locali [expr {$x - $tie_half}] [expr {$y - 0.385}] [expr {$x + $tie_half}] [expr {$y + 0.415}]
        if {$side eq "-"} {
            mcon $x [expr {$y + 0.33}]
        } elseif {$group eq "-"} {
            if {$c == 0} {
                rect locali [expr {$ring_left - 0.085}] [expr {$y - 0.385}] $x [expr {$y - 0.215}]
            } else {
                rect locali $x [expr {$y - 0.385}] [expr {$ring_right + 0.085}] [expr {$y - 0.215}]
            }
        } else {
            # spare places of the group 0 column, tied through the upper track segments
            mcon $x [expr {$y - 0.30}]
            track_strap $x $y $side
        }
    }
}

tap_ring p $ring_left $array_bottom $ring_right $array_top

# Dummy rows: gate tracks on the ring
foreach r {0 5} {
    set y [row_y $r]
    rect metal1 $ring_left [expr {$y + 0.215}] $ring_right [expr {$y + 0.445}]
}

# OUTP AND OUTN

# OUTP takes the outer rows from a trunk on the left, OUTN the inner rows from a
# trunk on the right, drawn as mirror images so both carry the same wiring.
set cell_top [expr {$array_top + 0.7}]
set trunk_bottom [expr {[row_y 4] + 0.33 - 0.18}]
foreach {net c} [list OUTP 0 OUTN 17] {
    set x [column_x $c]
    rect metal2 [expr {$x - 0.15}] $trunk_bottom [expr {$x + 0.15}] $cell_top
    label_port $net metal2 [expr {$x - 0.15}] [expr {$cell_top - 0.3}] [expr {$x + 0.15}] $cell_top n
}
foreach r {1 2 3 4} {
    set y [expr {[row_y $r] + 0.33}]
    if {[lindex $row_side $r] eq "P"} {
        rect metal1 [expr {[column_x 0] - 0.18}] [expr {$y - 0.115}] [expr {[column_x 16] + 0.3}] [expr {$y + 0.115}]
        via1 [column_x 0] $y
    } else {
        rect metal1 [expr {[column_x 1] - 0.3}] [expr {$y - 0.115}] [expr {[column_x 17] + 0.18}] [expr {$y + 0.115}]
        via1 [column_x 17] $y
    }
}

# CONTROL TRACKS

# Second metal down every column (P side left, N side right), third metal buses
# below the array, and fourth metal from each track down to its bus, so the
# driver outputs can rise on second metal anywhere.
set bus_nets {TBAR4 TBUF4 TBAR3 TBUF3 TBAR2 TBUF2 TBAR1 TBUF1 TBAR0 TBUF0}
set track_top [expr {[row_y 0] + 0.5}]
set transition_y [expr {$array_bottom - 0.8}]
set bus_top [expr {$transition_y - 2.0}]
foreach net $bus_nets {
    set bus_y($net) [expr {$bus_top - 0.8 * [lsearch $bus_nets $net]}]
}

for {set c 1} {$c <= 16} {incr c} {
    set group [lindex $column_group $c]
    foreach side {P N} offset {-0.35 0.35} drop {0 1.0} {
        set x [expr {[column_x $c] + $offset}]
        set net [control_net $group $side]
        set low [expr {$transition_y - $drop}]
        if {$group == 0} {
            # upper segment on VSS for the spare places
            set cut [expr {[row_y 2] - 0.75}]
            rect metal2 [expr {$x - 0.13}] [expr {$cut + 0.07}] [expr {$x + 0.13}] $array_top
            via1 $x $array_top
            rect metal2 [expr {$x - 0.13}] [expr {$low - 0.19}] [expr {$x + 0.13}] [expr {$cut - 0.07}]
        } else {
            rect metal2 [expr {$x - 0.13}] [expr {$low - 0.19}] [expr {$x + 0.13}] $track_top
        }
        via2 $x $low
        via3 $x $low
        rect metal3 [expr {$x - 0.21}] [expr {$low - 0.3}] [expr {$x + 0.21}] [expr {$low + 0.3}]
        rect metal4 [expr {$x - 0.17}] [expr {$bus_y($net) - 0.16}] [expr {$x + 0.17}] $low
        via3 $x $bus_y($net)
        lappend bus_span($net) $x
    }
}

# DRIVERS

# Per bit, inverter 1 (TRIM to TBAR) under inverter 2 (TBAR to TBUF), nMOS and
# pMOS of one inverter with the same finger count, so every bit is one column.
set finger 0.48
foreach k {4 3 2 1 0} {
    set fingers [expr {1 << $k}]
    if {$fingers == 1} {
        set contacts {topc 1 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set ncell($k) [device_cell sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf $fingers m 1 guard 0 {*}$contacts \
        full_metal 1 viasrc 0 viadrn 0 viagate 0]
    set pcell($k) [device_cell sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf $fingers m 1 guard 0 {*}$contacts \
        full_metal 1 viasrc 0 viadrn 0 viagate 0]
}

# Fingered device wiring: gate bars joined by a strap on the left, sources up or
# down to the rail bus, drains the other way to the output bus.
proc wire_device {x0 y fingers type source_up} {
    global finger
    if {$type eq "n"} {
        set pad_low 0.40
        set pad_high 0.57
        set bus_near 0.74
        set bus_far 1.0
    } else {
        set pad_low 0.655
        set pad_high 0.825
        set bus_near 1.0
        set bus_far 1.26
    }
    set xn [expr {$x0 + $finger * $fingers}]

    # gate bars and strap
    set last_top [expr {$fingers == 1 ? 0 : ($fingers - 1)}]
    set last_bottom [expr {$fingers == 1 ? 0 : ($fingers - 2)}]
    set top_end [expr {$x0 + 0.24 + $finger * $last_top + 0.165}]
    set bottom_end [expr {$x0 + 0.24 + $finger * $last_bottom + 0.165}]
    rect locali [expr {$x0 - 0.56}] [expr {$y + $pad_low}] $top_end [expr {$y + $pad_high}]
    rect locali [expr {$x0 - 0.56}] [expr {$y - $pad_high}] $bottom_end [expr {$y - $pad_low}]
    rect locali [expr {$x0 - 0.56}] [expr {$y - $pad_high}] [expr {$x0 - 0.39}] [expr {$y + $pad_high}]
    mcon [expr {$x0 - 0.475}] $y
    via1 [expr {$x0 - 0.475}] $y

    # source and drain stubs
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$x0 + $finger * $i}]
        mcon $x $y
        set up [expr {($i % 2 == 0) == $source_up}]
        if {$up} {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y + $bus_near}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {$y - $bus_near}] [expr {$x + 0.115}] $y
        }
    }
    set source_sign [expr {$source_up ? 1 : -1}]
    set bus_left [expr {$x0 - 0.145}]
    set bus_right [expr {$xn + 0.5}]
    set source_low [expr {$y + $source_sign * $bus_near}]
    set source_high [expr {$y + $source_sign * $bus_far}]
    rect metal1 $bus_left [expr {min($source_low, $source_high)}] [expr {$xn + 0.145}] [expr {max($source_low, $source_high)}]
    set drain_low [expr {$y - $source_sign * $bus_near}]
    set drain_high [expr {$y - $source_sign * $bus_far}]
    rect metal1 $bus_left [expr {min($drain_low, $drain_high)}] $bus_right [expr {max($drain_low, $drain_high)}]
    return [expr {$y - $source_sign * ($bus_near + $bus_far) / 2.0}]
}

# Rows from the buses down: nMOS of inverter 2, pMOS of inverter 2 and of
# inverter 1 in one well, nMOS of inverter 1
set last_bus [expr {$bus_top - 0.8 * ([llength $bus_nets] - 1)}]
set ring_a_top [expr {$last_bus - 0.2 - 0.6 - 0.145}]
set y_n2 [expr {$ring_a_top - 1.25}]
set ring_a_bottom [expr {$y_n2 - 1.4}]
set y_p2 [expr {$y_n2 - 3.95}]
set ring_b_top [expr {$y_p2 + 1.6}]
set y_p1 [expr {$y_p2 - 2.6}]
set ring_b_bottom [expr {$y_p1 - 1.6}]
set y_n1 [expr {$y_p1 - 3.95}]
set ring_c_top [expr {$y_n1 + 1.4}]
set ring_c_bottom [expr {$y_n1 - 1.25}]
set cell_bottom [expr {$ring_c_bottom - 0.6}]

# Bits side by side, centred under the array
set width 0
foreach k {4 3 2 1 0} {
    set width [expr {$width + $finger * (1 << $k) + 1.4}]
}
set x0 [expr {([column_x 0] + [column_x 17]) / 2.0 - ($width - 1.4) / 2.0}]

foreach k {4 3 2 1 0} {
    set fingers [expr {1 << $k}]
    set xn [expr {$x0 + $finger * $fingers}]
    set xc [expr {($x0 + $xn) / 2.0}]
    place $ncell($k) MI2N$k $xc $y_n2
    place $pcell($k) MI2P$k $xc $y_p2
    place $pcell($k) MI1P$k $xc $y_p1
    place $ncell($k) MI1N$k $xc $y_n1
    set out_n2 [wire_device $x0 $y_n2 $fingers n 1]
    set out_p2 [wire_device $x0 $y_p2 $fingers p 0]
    set out_p1 [wire_device $x0 $y_p1 $fingers p 1]
    set out_n1 [wire_device $x0 $y_n1 $fingers n 0]

    set x_gate [expr {$x0 - 0.475}]
    set x_tbar [expr {$xn - 0.2}]
    set x_tbuf [expr {$xn + 0.3}]

    # TRIM up to the gates of inverter 1
    rect metal2 [expr {$x_gate - 0.13}] $cell_bottom [expr {$x_gate + 0.13}] [expr {$y_p1 + 0.18}]
    label_port TRIM$k metal2 [expr {$x_gate - 0.13}] $cell_bottom [expr {$x_gate + 0.13}] [expr {$cell_bottom + 0.3}] s

    # TBAR: inverter 1 drains and inverter 2 gates, each up to the bus
    rect metal2 [expr {$x_gate - 0.13}] [expr {$y_p2 - 0.18}] [expr {$x_gate + 0.13}] [expr {$bus_y(TBAR$k) + 0.19}]
    via2 $x_gate $bus_y(TBAR$k)
    rect metal2 [expr {$x_tbar - 0.13}] [expr {$out_n1 - 0.18}] [expr {$x_tbar + 0.13}] [expr {$bus_y(TBAR$k) + 0.19}]
    via1 $x_tbar $out_n1
    via1 $x_tbar $out_p1
    via2 $x_tbar $bus_y(TBAR$k)
    lappend bus_span(TBAR$k) $x_gate $x_tbar

    # TBUF: inverter 2 drains up to the bus
    rect metal2 [expr {$x_tbuf - 0.13}] [expr {$out_p2 - 0.18}] [expr {$x_tbuf + 0.13}] [expr {$bus_y(TBUF$k) + 0.19}]
    via1 $x_tbuf $out_p2
    via1 $x_tbuf $out_n2
    via2 $x_tbuf $bus_y(TBUF$k)
    lappend bus_span(TBUF$k) $x_tbuf

    set x0 [expr {$xn + 1.4}]
}

foreach net $bus_nets {
    set xs [lsort -real $bus_span($net)]
    rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$bus_y($net) - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$bus_y($net) + 0.2}]
}

# GUARD RINGS AND RAILS

tap_ring p $ring_left $ring_a_bottom $ring_right $ring_a_top
tap_ring n $ring_left $ring_b_bottom $ring_right $ring_b_top
tap_ring p $ring_left $ring_c_bottom $ring_right $ring_c_top

# pMOS sources share one bus between the rows, tied to the well ring at both ends
rect metal1 $ring_left [expr {$y_p1 + 1.0}] $ring_right [expr {$y_p2 - 1.0}]

# NMOS sources reach their rings through the rail buses
foreach {y sign} [list $y_n2 1 $y_n1 -1] {
    set near [expr {$y + $sign * 0.74}]
    set far [expr {$y + $sign * 1.25}]
    rect metal1 $ring_left [expr {min($near, $far)}] $ring_right [expr {max($near, $far)}]
}

# VSS: array ring to ring A on first metal, ring A to ring C over the well on second metal
rect metal1 [expr {$ring_left - 0.145}] $ring_a_top [expr {$ring_left + 0.145}] $array_bottom
set x_vss [expr {$ring_left - 0.6}]
rect metal2 [expr {$x_vss - 0.15}] [expr {$ring_c_bottom - 0.15}] [expr {$x_vss + 0.15}] [expr {$ring_a_bottom + 0.15}]
foreach y [list $ring_a_bottom $ring_c_bottom] {
    rect metal1 [expr {$x_vss - 0.18}] [expr {$y - 0.145}] $ring_left [expr {$y + 0.145}]
    via1 $x_vss $y
}
label_port VSS metal2 [expr {$x_vss - 0.15}] [expr {$ring_c_bottom - 0.15}] [expr {$x_vss + 0.15}] [expr {$ring_a_bottom + 0.15}] w

set y_vdda [expr {($y_p2 + $y_p1) / 2.0}]
label_port VDDA metal1 [expr {$ring_left - 0.145}] [expr {$y_vdda - 0.3}] [expr {$ring_left + 0.145}] [expr {$y_vdda + 0.3}] w

# OUTPUT

select top cell
puts "trim_array bounding box (um): [box width] x [box height] internal, [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}]"
writeall force trim_array {*}[cellname list children trim_array]
gds write trim_array
quit -noprompt
