drc off
snap internal
load trim_array -force
box 0 0 0 0

# SIZES
set unit_length 0.30   ;# unit L, tuned against the trim range
set unit_width 0.42

# DRAWING HELPERS

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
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

proc label_port {name layer x1 y1 x2 y2 side} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name $side $layer
    port make
}

# Driver device from the kit generator, with the centre of its diffusion, the
# offset of its source and drain strips and the offset of its gate contact
proc device_cell {type width contact} {
    if {$contact eq "top"} {
        set sides {topc 1 botc 0}
    } else {
        set sides {topc 0 botc 1}
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch w $width l 0.15 nf 1 m 1 guard 0 {*}$sides \
        full_metal 0 viasrc 0 viadrn 0 viagate 0
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    select top cell
    expand
    select clear
    select area [expr {[string match n* $type] ? "ndiffc" : "pdiffc"}]
    lassign [select bbox] sx1 sy1 sx2 sy2
    select clear
    select area polycont
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    load trim_array

    set unit 0.005
    set cx [expr {($sx1 + $sx2) * $unit / 2.0}]
    set cy [expr {($sy1 + $sy2) * $unit / 2.0}]
    return [dict create name $name cx $cx cy $cy width $width \
        strip [expr {($sx2 - $sx1) * $unit / 2.0 - 0.085}] \
        contact [expr {($sy2 - $sy1) * $unit / 2.0}] \
        gate [expr {($gy1 + $gy2) * $unit / 2.0 - $cy}]]
}

proc place {geometry name x y} {
    box 0 0 0 0
    getcell [dict get $geometry name] child 0 0 parent [um [expr {$x - [dict get $geometry cx]}]] \
        [um [expr {$y - [dict get $geometry cy]}]]
    identify $name
}

# UNIT ARRAY

# Each row is one poly gate line over 16 units of 18 places, the units tied
# source to drain in local interconnect and joined per group by a first metal
# bus. The rows are OUTP, OUTN, OUTP, OUTN from the top, and the array turned
# half a turn with OUTP and OUTN exchanged is the array itself, so both nets
# see the same wiring. Rows in the upper half have their buses above the gate
# line and their gate contact below, the lower half the other way round.
set pitch_x 0.69
set pitch_y 1.3
set places 18
set gate_half [expr {$unit_length / 2.0}]
set diffusion_half [expr {$gate_half + 0.29}]
set contact_near [expr {$gate_half + 0.055}]
set contact_far [expr {$gate_half + 0.225}]

proc place_x {place} {
    global pitch_x places
    return [expr {($place - ($places - 1) / 2.0) * $pitch_x}]
}

proc row_y {row} {
    global pitch_y
    return [expr {(2.5 - $row) * $pitch_y}]
}

# Row: net, bus side, gate contact place, then group and control net per
# place ("-" for a place without a unit, "c" for the gate contact)
set row_nets {OUTP OUTN OUTP OUTN}
set row_bus {1 1 -1 -1}
set contact_place {5 12 5 12}
set row_places [list \
    {4 4 4 4 4 c 4 4 4 4 4 4 - 4 4 4 4 4} \
    {- 3 3 3 3 - 3 3 3 3 2 2 c 2 2 1 1 0} \
    {0 1 1 2 2 c 2 2 3 3 3 3 - 3 3 3 3 -} \
    {4 4 4 4 4 - 4 4 4 4 4 4 c 4 4 4 4 4}]

# Place of each control net's track, mirrored between the two halves
array set track_place {
    TBAR4 8 TBUF4 9
    TBAR3 3 TBUF3 14
    TBAR2 10 TBUF2 7
    TBAR1 15 TBUF1 2
    TBAR0 17 TBUF0 0
}

# Groups 0 to 3 put their units on OUTN through TBAR and group 4 through TBUF
proc control_net {group net} {
    if {$group == 4} {
        return [expr {$net eq "OUTP" ? "TBAR4" : "TBUF4"}]
    }
    return [expr {$net eq "OUTP" ? "TBUF$group" : "TBAR$group"}]
}

set line_left [expr {[place_x 0] - $unit_width / 2.0 - 0.13}]
set line_right [expr {[place_x [expr {$places - 1}]] + $unit_width / 2.0 + 0.13}]

# Outer edges shared by the array and the driver rings
set ring_left -9.0
set ring_right 9.0
set array_top [expr {[row_y 0] + 0.9}]
set array_bottom [expr {[row_y 5] - 0.9}]

for {set row 1} {$row <= 4} {incr row} {
    set index [expr {$row - 1}]
    set net [lindex $row_nets $index]
    set bus [lindex $row_bus $index]
    set y [row_y $row]

    rect poly $line_left [expr {$y - $gate_half}] $line_right [expr {$y + $gate_half}]

    for {set place 0} {$place < $places} {incr place} {
        set group [lindex $row_places $index $place]
        set x [place_x $place]
        if {$group eq "-"} {
            continue
        }

        # Gate contact on the side away from the bus
        if {$group eq "c"} {
            set side [expr {-$bus}]
            set y_contact [expr {$y + $side * ($gate_half + 0.1)}]
            rect poly [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$y + $side * ($gate_half + 0.265)}]
            rect polycont [expr {$x - 0.085}] [expr {$y_contact - 0.085}] [expr {$x + 0.085}] [expr {$y_contact + 0.085}]
            rect locali [expr {$x - 0.165}] [expr {$y_contact - 0.165}] [expr {$x + 0.165}] [expr {$y_contact + 0.165}]
            mcon $x $y_contact
            via1 $x $y_contact
            via2 $x $y_contact
            set contact_y($row) $y_contact
            continue
        }

        # Unit, source and drain tied across the gate
        set control [control_net $group $net]
        rect ndiffusion [expr {$x - $unit_width / 2.0}] [expr {$y - $diffusion_half}] [expr {$x + $unit_width / 2.0}] [expr {$y + $diffusion_half}]
        rect nfetlvt [expr {$x - $unit_width / 2.0}] [expr {$y - $gate_half}] [expr {$x + $unit_width / 2.0}] [expr {$y + $gate_half}]
        foreach side {-1 1} {
            rect ndcontact [expr {$x - 0.085}] [expr {$y + $side * $contact_near}] [expr {$x + 0.085}] [expr {$y + $side * $contact_far}]
        }
        rect locali [expr {$x - 0.165}] [expr {$y - $contact_far - 0.08}] [expr {$x + 0.165}] [expr {$y + $contact_far + 0.08}]
        rect mcon [expr {$x - 0.085}] [expr {$y + $bus * $contact_near}] [expr {$x + 0.085}] [expr {$y + $bus * $contact_far}]
        lappend spans($control) $x
    }

    # Group buses over the contacts on the bus side
    set y_bus [expr {$y + $bus * ($contact_near + $contact_far) / 2.0}]
    set bus_y($row) $y_bus
    foreach control [array names spans] {
        set xs [lsort -real $spans($control)]
        hwire metal1 $y_bus [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}] 0.29
        set control_row($control) $row
    }
    array unset spans
}

# Dummy gate lines over field, tied to the ring at opposite ends
foreach row {0 5} end {-1 1} {
    set y [row_y $row]
    set x_end [expr {$end < 0 ? $ring_left : $ring_right}]
    set x_tie [expr {$end < 0 ? $line_left - 0.4 : $line_right + 0.4}]
    rect poly [expr {min($line_left, $x_tie - 0.165)}] [expr {$y - $gate_half}] [expr {max($line_right, $x_tie + 0.165)}] [expr {$y + $gate_half}]
    rect poly [expr {$x_tie - 0.165}] [expr {$y - 0.165}] [expr {$x_tie + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x_tie - 0.085}] [expr {$y - 0.085}] [expr {$x_tie + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {min($x_tie, $x_end)}] [expr {$y - 0.085}] [expr {max($x_tie, $x_end)}] [expr {$y + 0.085}]
    rect locali [expr {$x_tie - 0.165}] [expr {$y - 0.165}] [expr {$x_tie + 0.165}] [expr {$y + 0.165}]
}

tap_ring p $ring_left $array_bottom $ring_right $array_top

# OUTP AND OUTN

# Third metal trunks from the top edge over every row, so both have the same
# length and crossings whichever rows they contact
set cell_top [expr {$array_top + 0.7}]
set trunk_bottom [expr {[row_y 4] - 0.6}]
foreach net {OUTP OUTN} place {5 12} {
    set x [place_x $place]
    vwire metal3 $x $trunk_bottom $cell_top 0.3
    label_port $net metal3 [expr {$x - 0.15}] [expr {$cell_top - 0.3}] [expr {$x + 0.15}] $cell_top n
}

# CONTROL TRACKS

# Second metal over the whole array at each net's place, so every track
# crosses every row, then down into a third metal channel under the array
set track_top [expr {$array_top - 0.4}]
set channel_top [expr {$array_bottom - 0.7}]
set level_pitch 0.7
foreach control [array names track_place] {
    set x_track($control) [place_x $track_place($control)]
    via1 $x_track($control) $bus_y($control_row($control))
}

# DRIVERS

# Ten inverter columns, inverter 1 of a bit (TRIM to TBAR) left of its
# inverter 2 (TBAR to TBUF). NMOS are aligned at their tops and PMOS at their
# bottoms, with the gate contacts facing each other across the two rings.
set column_pitch 1.7
set bits {0 1 2 3 4}
set columns {}
foreach bit $bits {
    lappend columns [list $bit 1 TRIM$bit TBAR$bit] [list $bit 2 TBAR$bit TBUF$bit]
}
set column_count [llength $columns]
proc column_x {column} {
    global column_pitch column_count
    return [expr {($column - ($column_count - 1) / 2.0) * $column_pitch - 0.2}]
}

set max_n 0
set max_p 0
foreach bit $bits {
    set ncell($bit) [device_cell nfet_01v8 [expr {0.42 * (1 << $bit)}] top]
    set pcell($bit) [device_cell pfet_01v8 [expr {0.84 * (1 << $bit)}] bottom]
    set max_n [expr {max($max_n, 0.42 * (1 << $bit))}]
    set max_p [expr {max($max_p, 0.84 * (1 << $bit))}]
}
set n_gate [dict get $ncell(0) gate]
set p_gate [dict get $pcell(0) gate]

# Channel levels first, so the driver rows can be placed under them
set nets [concat {*}[lmap column $columns {lindex $column 3}]]
for {set index 0} {$index < $column_count} {incr index} {
    set x_driver([lindex $columns $index 3]) [expr {[column_x $index] + 0.7}]
}

# A net's track runs down to its level and its driver output up to it, so
# where a track and another net's output share an x, the output's level must
# lie below the track's. The levels are set in that order.
set order {}
set remaining $nets
while {[llength $remaining] > 0} {
    set placed 0
    foreach net $remaining {
        set blocked 0
        foreach other $remaining {
            if {$other ne $net && abs($x_track($other) - $x_driver($net)) < 0.6} {
                set blocked 1
            }
        }
        if {!$blocked} {
            lappend order $net
            set remaining [lsearch -all -inline -not -exact $remaining $net]
            set placed 1
            break
        }
    }
    if {!$placed} {
        error "trim_array: no order of channel levels for $remaining"
    }
}
set level 0
foreach net $order {
    set y_level($net) [expr {$channel_top - $level * $level_pitch}]
    incr level
}
set channel_bottom [expr {$channel_top - ($level - 1) * $level_pitch}]

set ring_p_top [expr {$channel_bottom - 0.8}]
set y_ptop [expr {$ring_p_top - 0.6}]
set y_pbottom [expr {$y_ptop - $max_p}]
set y_pgate [expr {$y_pbottom + $p_gate + [dict get $pcell(0) width] / 2.0}]
set ring_p_bottom [expr {$y_pgate - 0.6}]
set ring_n_top [expr {$ring_p_bottom - 1.0}]
set y_ntop [expr {$ring_n_top - 0.6 - ($n_gate - [dict get $ncell(0) width] / 2.0)}]
set y_ngate [expr {$y_ntop + $n_gate - [dict get $ncell(0) width] / 2.0}]
set y_nbottom [expr {$y_ntop - $max_n}]
set ring_n_bottom [expr {$y_nbottom - 0.6}]
set cell_bottom [expr {$ring_n_bottom - 0.6}]

# Tracks and their levels
foreach net $nets {
    set x $x_track($net)
    set x_to $x_driver($net)
    set y $y_level($net)
    vwire metal2 $x [expr {$y - 0.15}] $track_top
    # a track right beside its own driver joins it on second metal, since
    # the two via pads would sit closer than the spacing
    if {abs($x - $x_to) < 0.7} {
        hwire metal2 $y [expr {min($x, $x_to) - 0.13}] [expr {max($x, $x_to) + 0.13}]
        continue
    }
    via2 $x $y
    via2 $x_to $y
    hwire metal3 $y [expr {min($x, $x_to) - 0.15}] [expr {max($x, $x_to) + 0.15}]
}

# Source or drain strip in first metal over its contacts, from y1 to y2
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

for {set index 0} {$index < $column_count} {incr index} {
    lassign [lindex $columns $index] bit stage input output
    set x [column_x $index]
    set out [expr {$x + 0.7}]

    foreach type {n p} {
        set cell [expr {$type eq "n" ? $ncell($bit) : $pcell($bit)}]
        set width [dict get $cell width]
        set y [expr {$type eq "n" ? $y_ntop - $width / 2.0 : $y_pbottom + $width / 2.0}]
        place $cell M${stage}[string toupper $type]$bit $x $y
        set reach [dict get $cell contact]
        set strip_x [dict get $cell strip]
        rect mcon [expr {$x - $strip_x - 0.085}] [expr {$y - $reach}] [expr {$x - $strip_x + 0.085}] [expr {$y + $reach}]
        rect mcon [expr {$x + $strip_x - 0.085}] [expr {$y - $reach}] [expr {$x + $strip_x + 0.085}] [expr {$y + $reach}]

        # source to its ring, drain out to the output track
        if {$type eq "n"} {
            strip [expr {$x - $strip_x}] $ring_n_bottom [expr {$y + $reach + 0.06}]
        } else {
            strip [expr {$x - $strip_x}] [expr {$y - $reach - 0.06}] $ring_p_top
        }
        strip [expr {$x + $strip_x}] [expr {$y - $reach - 0.06}] [expr {$y + $reach + 0.06}]
        rect metal1 [expr {$x + $strip_x}] [expr {$y - 0.115}] $out [expr {$y + 0.115}]
        via1 $out $y
        set y_drain($type) $y

        set y_gate [expr {$type eq "n" ? $y_ngate : $y_pgate}]
        mcon $x $y_gate
        via1 $x $y_gate
    }

    vwire metal2 $out $y_drain(n) $y_level($output)
    if {$stage == 1} {
        vwire metal2 $x $cell_bottom [expr {$y_pgate + 0.13}]
        label_port $input metal2 [expr {$x - 0.13}] $cell_bottom [expr {$x + 0.13}] [expr {$cell_bottom + 0.3}] s
    } else {
        vwire metal2 $x [expr {$y_ngate - 0.13}] [expr {$y_pgate + 0.13}]
        hwire metal2 $y_ngate [expr {[column_x [expr {$index - 1}]] + 0.7}] $x 0.26
    }
}

# GUARD RINGS AND SUPPLIES

tap_ring n $ring_left $ring_p_bottom $ring_right $ring_p_top
tap_ring p $ring_left $ring_n_bottom $ring_right $ring_n_top

# VSS on second metal down the left side to both p-tap rings
set x_vss [expr {$ring_left - 0.6}]
rect metal2 [expr {$x_vss - 0.15}] [expr {$ring_n_bottom - 0.15}] [expr {$x_vss + 0.15}] [expr {$array_bottom + 0.15}]
foreach y [list $ring_n_bottom $array_bottom] {
    rect metal1 [expr {$x_vss - 0.18}] [expr {$y - 0.145}] $ring_left [expr {$y + 0.145}]
    via1 $x_vss $y
}
label_port VSS metal2 [expr {$x_vss - 0.15}] [expr {$ring_n_bottom - 0.15}] [expr {$x_vss + 0.15}] [expr {$array_bottom + 0.15}] w

set y_vdda [expr {($ring_p_bottom + $ring_p_top) / 2.0}]
label_port VDDA metal1 [expr {$ring_left - 0.145}] [expr {$y_vdda - 0.3}] [expr {$ring_left + 0.145}] [expr {$y_vdda + 0.3}] w

# OUTPUT

select top cell
puts "trim_array bounding box (um): [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}]"
writeall force trim_array {*}[cellname list children trim_array]
gds write trim_array
quit -noprompt
