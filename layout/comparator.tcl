drc off
snap internal
cellname create comparator
load comparator

# DRAWING HELPERS

# Coordinates are in um on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Vertical or horizontal wire of a given width along a centre line
proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# A via cut region of the minimum size, with each metal stretched along
# the direction given (h or v) to meet the one-side enclosure rules
proc via {cut size lower lowerdir upper upperdir grow x y {upperrim 0}} {
    set half [expr {$size / 2.0}]
    foreach {layer dir rim} [list $lower $lowerdir 0 $upper $upperdir $upperrim] {
        set dx [expr {$half + $rim}]
        set dy [expr {$half + $rim}]
        if {$dir eq "h"} {
            set dx [expr {$half + $grow}]
        } else {
            set dy [expr {$half + $grow}]
        }
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y {m1dir v} {m2dir h}} {
    via via1 0.26 metal1 $m1dir metal2 $m2dir 0.05 $x $y
}

proc via2 {x y {m2dir v} {m3dir h}} {
    via via2 0.28 metal2 $m2dir metal3 $m3dir 0.05 $x $y 0.025
}

# Metal1 to metal3 on one spot
proc stack13 {x y {m1dir v}} {
    via1 $x $y $m1dir v
    via2 $x $y v h
}

# Local interconnect to metal1 along a tap line
proc strap {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    if {[expr {$x2 - $x1}] > [expr {$y2 - $y1}]} {
        rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

# One side of a tap ring on its centre line, drawn as the kit's guard
# rings are: 0.17 um of diffusion and li, contacts kept 0.3 um off the ends
proc tapline {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    if {$y1 == $y2} {
        rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    } else {
        rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    }
}

proc ring {kind x1 y1 x2 y2} {
    tapline $kind $x1 $y1 $x2 $y1
    tapline $kind $x1 $y2 $x2 $y2
    tapline $kind $x1 $y1 $x1 $y2
    tapline $kind $x2 $y1 $x2 $y2
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    }
}

proc label_port {name layer x1 y1 x2 y2 index} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# DEVICES

# Each device is a kit cell without its own guard ring, placed by the
# centre of its diffusion. The returned dict gives the source/drain strip
# offset and the metal1 of the gate contact relative to that centre.
array set devices {}

proc device_cell {type params} {
    global devices
    set key "$type $params"
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    set top [cellname list self]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch {*}$params guard 0
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    select top cell
    expand
    box values {*}[select bbox]
    if {[string match n* $type]} {
        set contact ndiffc
    } else {
        set contact pdiffc
    }
    select clear
    select area $contact
    set strips [select bbox]
    box values {*}[select bbox -1]
    select top cell
    box values {*}[select bbox]
    select clear
    select area polycont
    set gate [select bbox]
    select clear
    load $top

    set unit 0.005
    lassign $strips sx1 sy1 sx2 sy2
    lassign $gate gx1 gy1 gx2 gy2
    set cx [expr {($sx1 + $sx2) * $unit / 2.0}]
    set cy [expr {($sy1 + $sy2) * $unit / 2.0}]
    set geometry [dict create name $name \
        cx $cx cy $cy \
        strip [expr {($sx2 - $sx1) * $unit / 2.0 - 0.085}] \
        height [expr {($sy2 - $sy1) * $unit / 2.0 + 0.06}] \
        gate_y1 [expr {$gy1 * $unit - 0.03 - $cy}] \
        gate_y2 [expr {$gy2 * $unit + 0.03 - $cy}] \
        gate_half [expr {($gx2 - $gx1) * $unit / 2.0 + 0.06}]]
    set devices($key) $geometry
    return $geometry
}

proc place {geometry x y {orient 0}} {
    set ox [expr {$x - [dict get $geometry cx]}]
    set oy [expr {$y - [dict get $geometry cy]}]
    if {$orient eq "90"} {
        set ox [expr {$x - [dict get $geometry cy]}]
        set oy [expr {$y + [dict get $geometry cx]}]
    }
    getcell [dict get $geometry name] $orient child 0 0 parent [grid $ox]um [grid $oy]um
}

# Metal1 strip of a placed device (side -1 left, +1 right), and its gate pad
proc strip_x {geometry x side} {
    return [expr {$x + $side * [dict get $geometry strip]}]
}

proc gate_y {geometry y} {
    return [expr {$y + ([dict get $geometry gate_y1] + [dict get $geometry gate_y2]) / 2.0}]
}

set input  [device_cell nfet_01v8_lvt {w 4 l 0.35 topc 1 botc 0}]
set upper  [device_cell nfet_01v8_lvt {w 2 l 0.35 topc 1 botc 0}]
set lower  [device_cell nfet_01v8_lvt {w 2 l 0.35 topc 0 botc 1}]
set latchn [device_cell nfet_01v8_lvt {w 4 l 0.15 topc 1 botc 0}]
set tail   [device_cell nfet_01v8 {w 0.42 l 0.15 topc 1 botc 0}]
set footer [device_cell nfet_01v8 {w 1.2 l 0.42 topc 0 botc 1}]
set charge [device_cell pfet_01v8 {w 0.42 l 0.15 topc 0 botc 1}]
set latchp [device_cell pfet_01v8 {w 3 l 0.15 topc 0 botc 1}]
set reset  [device_cell pfet_01v8 {w 2 l 0.15 topc 1 botc 0}]
set resetd [device_cell pfet_01v8 {w 0.5 l 0.15 topc 1 botc 0}]

# FLOORPLAN

# Rows from the bottom: CLK1 footers, precharge PMOS in their own n-well,
# the input array with the tail and the latch NMOS, then the latch PMOS.
# The big p-tap ring holds every NMOS and has tap lines between the rows.
set pitch 1.3
set ring_x 10.05
set well_x 8.85
set edge_x 10.25

set y_ring_bottom 0.0
set y_clk1 0.75
set y_footer 1.75
set y_tap_footer 2.85
set y_well_bottom 3.45
set y_clkc 4.2
set y_charge 4.95
set y_well_top 5.7
set y_tap_array 6.45
set y_tail 7.3
set y_tail_bar 7.71
set y_array 10.4
set y_quad 10.6
set y_dn 8.55
set y_dp 9.0
set y_join 11.05
set y_outn 9.8
set y_outp 11.0
set y_inn 13.15
set y_inp 13.75
set y_latch 16.3
set y_ring_top 19.3
set y_pwell_bottom 20.05
set y_pgate 20.8
set y_platch 22.62
set y_pclkc 24.5
set y_pwell_top 25.1

# Input array slots from the left: gate, drain, source, drain side. Slots 0
# and 13 are dummies, and slots 6 and 7 are the columns of the main pair's
# quad. INP and INN devices mirror each other about the centre and share one
# centroid, and each side has three drains on either hand.
set slots {
    {}
    {INN OUTP XP4 1}
    {INP OUTN XN2 1}
    {INN OUTP XP3 -1}
    {INP OUTN XN1 -1}
    {INP OUTN XN0 1}
    quad
    quad
    {INN OUTP XP0 -1}
    {INN OUTP XP1 1}
    {INP OUTN XN3 1}
    {INN OUTP XP2 -1}
    {INP OUTN XN4 -1}
    {}
}

# The branches stand half a pitch further out than the quad columns, so
# that the branches alone also share one centroid.
proc slot_x {slot} {
    global pitch
    set x [expr {($slot - 6.5) * $pitch}]
    if {$slot < 6} {
        set x [expr {$x - $pitch / 2.0}]
    } elseif {$slot > 7} {
        set x [expr {$x + $pitch / 2.0}]
    }
    return $x
}

# WELLS AND TAP RINGS

ring p -$ring_x $y_ring_bottom $ring_x $y_ring_top
tapline p -$ring_x $y_tap_footer $ring_x $y_tap_footer
tapline p -$ring_x $y_tap_array $ring_x $y_tap_array
ring n -$well_x $y_well_bottom $well_x $y_well_top
ring n -$ring_x $y_pwell_bottom $ring_x $y_pwell_top

# VSS straps on the big ring
strap -$ring_x -0.085 $ring_x 0.085
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    strap [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] [expr {$y_ring_top + 0.085}]
    set x1 [expr {$side > 0 ? 1.3 : -$ring_x}]
    set x2 [expr {$side > 0 ? $ring_x : -1.3}]
    strap $x1 [expr {$y_ring_top - 0.085}] $x2 [expr {$y_ring_top + 0.085}]
}

# VDDA straps on both n-tap rings, joined on metal3 at each side
strap -$ring_x [expr {$y_pwell_top - 0.085}] $ring_x [expr {$y_pwell_top + 0.085}]
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    strap [expr {$x - 0.085}] [expr {$y_pwell_bottom - 0.085}] [expr {$x + 0.085}] [expr {$y_pwell_top + 0.085}]
    set x1 [expr {$side > 0 ? 1.3 : -$ring_x}]
    set x2 [expr {$side > 0 ? $ring_x : -1.3}]
    strap $x1 [expr {$y_pwell_bottom - 0.085}] $x2 [expr {$y_pwell_bottom + 0.085}]
    set x [expr {$side * $well_x}]
    strap [expr {$x - 0.085}] [expr {$y_well_bottom - 0.085}] [expr {$x + 0.085}] [expr {$y_well_top + 0.085}]
    stack13 $x 5.1
    stack13 $x $y_pwell_bottom
    vwire metal3 $x 5.1 $y_pwell_bottom 0.3
}

# INPUT ARRAY

set bus_width 0.3
set x_outputs [expr {[slot_x 12] - 0.14}]
set x_inputs [expr {[slot_x 12] + 0.2}]
set x_clocks [expr {$ring_x - 0.1}]
hwire metal2 $y_outn -$x_outputs $x_outputs $bus_width
hwire metal2 $y_outp -$x_outputs $x_outputs $bus_width
hwire metal2 $y_inn -$x_inputs $x_inputs $bus_width
hwire metal2 $y_inp -$x_inputs $x_inputs $bus_width
hwire metal2 $y_clk1 -$edge_x $x_clocks $bus_width
hwire metal2 $y_clkc -$edge_x $x_clocks $bus_width

set array_bottom [expr {$y_array - 2.0}]
set array_top [expr {$y_array + 2.0}]
set gate_bottom [expr {$y_array + [dict get $input gate_y1]}]
set gate_top [expr {$y_array + [dict get $input gate_y2]}]

for {set slot 0} {$slot < 14} {incr slot} {
    set x [slot_x $slot]
    set info [lindex $slots $slot]
    if {$info eq "quad"} {
        continue
    }
    place $input $x $y_array

    # Dummies: gate, source and drain on the ring
    if {$info eq ""} {
        set outer [expr {$x < 0 ? -$ring_x : $ring_x}]
        set inner [expr {$x < 0 ? $x + 0.435 : $x - 0.435}]
        rect metal1 [expr {min($outer, $inner)}] $array_bottom [expr {max($outer, $inner)}] $gate_top
        continue
    }
    lassign $info gate drain source side

    # Gate to its bus
    set y_bus [expr {$gate eq "INP" ? $y_inp : $y_inn}]
    rect metal1 [expr {$x - 0.155}] $gate_bottom [expr {$x + 0.155}] $y_bus
    via1 $x $y_bus v h

    # Drain to its output bus
    set x_drain [strip_x $input $x $side]
    if {$drain eq "OUTN"} {
        via1 $x_drain $y_outn v h
    } elseif {$drain eq "OUTP"} {
        via1 $x_drain $y_outp v h
    }

    # Branch source down to its CLK1 footer and precharge PMOS
    set toward [expr {-$side}]
    set x_track [expr {$x + $toward * 0.3}]
    vwire metal1 $x_track $y_footer [expr {$array_bottom + 0.5}]

    place $footer $x $y_footer
    set x_ground [strip_x $footer $x [expr {-$toward}]]
    vwire metal1 $x_ground $y_footer $y_tap_footer
    strap [expr {$x_ground - 0.085}] [expr {$y_tap_footer - 0.085}] [expr {$x_ground + 0.085}] [expr {$y_tap_footer + 0.085}]
    rect metal1 [expr {$x - 0.13}] $y_clk1 [expr {$x + 0.13}] [expr {[gate_y $footer $y_footer]}]
    via1 $x $y_clk1 v h

    set x_charge [expr {$x - $toward * 0.11}]
    place $charge $x_charge $y_charge
    set x_supply [strip_x $charge $x_charge [expr {-$toward}]]
    vwire metal1 $x_supply $y_charge $y_well_top
    strap [expr {$x_supply - 0.085}] [expr {$y_well_top - 0.085}] [expr {$x_supply + 0.085}] [expr {$y_well_top + 0.085}]
    set x_via [expr {$x_charge - $toward * 0.05}]
    via1 $x_via $y_clkc v h
}

# MAIN PAIR QUAD

# Each side is two W 2 halves on a diagonal: INP over INN on the left, INN
# over INP on the right. The INP halves both have their drain on the left and
# the INN halves on the right, which keeps three drains on either hand, so the
# lower halves have their drain on the inner strip. The lower gates climb on
# metal3 because the lower halves have their contacts at the bottom. The
# quad sits 0.2 um above the branches so that those contacts clear the tail
# drain. The DN row runs below the DP row, the order that gave the smaller
# systematic offset in the extracted comparator (0.09 mV against 0.25 mV at tt).
set y_upper [expr {$y_quad + 1.25}]
set y_lower [expr {$y_quad - 1.25}]
set quad_top [expr {$y_upper - 1.0}]
set quad_bottom [expr {$y_lower - 1.0}]
set x_jog 1.45
foreach side {-1 1} {
    set x [slot_x [expr {$side < 0 ? 6 : 7}]]
    set y_top_bus [expr {$side < 0 ? $y_inp : $y_inn}]
    set y_bottom_bus [expr {$side < 0 ? $y_inn : $y_inp}]
    place $upper $x $y_upper
    place $lower $x $y_lower

    # Upper gate to its bus
    rect metal1 [expr {$x - 0.155}] [expr {$y_upper + [dict get $upper gate_y1]}] [expr {$x + 0.155}] $y_top_bus
    via1 $x $y_top_bus v h

    # Lower gate on metal3, both risers as long as each other. The via stack
    # stands 5 nm in from the pad to keep the tail feeder 0.14 um away.
    set y_gate [gate_y $lower $y_lower]
    set x_gate [expr {$x - $side * 0.005}]
    via via1 0.26 metal1 h metal2 h 0.03 $x_gate $y_gate
    via2 $x_gate $y_gate v v
    vwire metal3 $x_gate $y_gate [expr {$y_inp + 0.19}] 0.3
    via2 $x_gate $y_bottom_bus v v

    # Lower drain across to the far side on metal2, then up beside the
    # quad to the upper drain of the same net
    set x_drain [expr {$x - $side * 0.305}]
    set x_far [expr {-$side * $x_jog}]
    set y_row [expr {$side < 0 ? $y_dp : $y_dn}]
    via1 $x_drain $y_row v h
    hwire metal2 $y_row [expr {min($x_drain, $x_far)}] [expr {max($x_drain, $x_far)}] 0.26
    via1 $x_far $y_row v h

    set x_jog_own [expr {$side * $x_jog}]
    set x_outer [strip_x $upper $x $side]
    vwire metal1 $x_jog_own [expr {min($y_dn, $y_dp) - 0.18}] [expr {$y_join + 0.115}]
    rect metal1 [expr {min($x_jog_own, $x_outer) - 0.115}] [expr {$y_join - 0.115}] [expr {max($x_jog_own, $x_outer) + 0.115}] [expr {$y_join + 0.115}]
}

# TAIL

# The tail device is turned on its side so that its drain faces the pair
# and its gate contact sits on the centre line under the CLKC riser. A bar
# under the lower gate pads feeds the outer strips of the lower halves, and
# a narrow spine between the lower drains reaches the inner strips of the
# upper halves.
place $tail -0.4 $y_tail 90
vwire metal1 -0.4 $y_tap_array [expr {$y_tail - 0.2}]
hwire metal1 $y_tail_bar -1.085 1.085 0.18
foreach side {-1 1} {
    vwire metal1 [expr {$side * 1.015}] [expr {$y_tail_bar - 0.09}] [expr {$quad_bottom + 0.1}] 0.14
}
vwire metal1 0 [expr {$y_tail_bar - 0.09}] [expr {$quad_top + 0.2}] 0.14
rect metal1 -0.33 $quad_top 0.33 [expr {$quad_top + 0.2}]
strap -0.485 [expr {$y_tap_array - 0.085}] -0.315 [expr {$y_tap_array + 0.085}]
stack13 0.085 $y_tail v

# CLKC riser on the centre line, from the precharge bus to the reset bus
vwire metal3 0 $y_clkc $y_pclkc 0.3
via2 0 $y_clkc v h
via2 0 $y_pclkc v h

# INPUT RISERS TO THE BOTTOM EDGE

foreach {name x} {INP -4.55 INN 4.55} {
    vwire metal3 $x -0.1 $y_inp 0.3
}
via2 -4.55 $y_inp v h
via2 4.55 $y_inn v h

# LATCH NMOS

foreach side {-1 1} {
    set x [expr {$side * 1.33}]
    place $latchn $x $y_latch
    set x_source [strip_x $latchn $x [expr {-$side}]]
    set x_drain [strip_x $latchn $x $side]

    # DN or DP from the upper drain of the quad
    set x_main [slot_x [expr {$side < 0 ? 6 : 7}]]
    vwire metal1 [expr {$x_main + $side * 0.46}] [expr {$y_join - 0.115}] [expr {$y_latch - 1.3}]

    # Own output from the nearest branch drain, stepping in above the
    # DN or DP jog beside the quad
    set x_branch [slot_x [expr {$side < 0 ? 5 : 8}]]
    set x_strip [strip_x $input $x_branch [expr {-$side}]]
    set x_own [expr {$x + $side * 0.42}]
    set y_turn [expr {$y_array + 1.1}]
    rect metal1 [expr {min($x_strip, $x_own) - 0.115}] [expr {$y_turn - 0.115}] [expr {max($x_strip, $x_own) + 0.115}] [expr {$y_turn + 0.115}]
    vwire metal1 $x_own [expr {$y_turn - 0.115}] [expr {$y_latch - 1.3}]

    # Output and inner node carried past the gate contact to the PMOS row
    set x_out [expr {$x + $side * 0.555}]
    rect metal1 [expr {min($x_drain, $x_out) - 0.115}] [expr {$y_latch + 1.2}] [expr {max($x_drain, $x_out) + 0.115}] [expr {$y_latch + 2.0}]
    via1 $x_out [expr {$y_latch + 1.5}] v v
    vwire metal2 $x_out [expr {$y_latch + 1.5}] $y_platch 0.26
    set x_inner [expr {$x - $side * 0.465}]
    rect metal1 [expr {min($x_source, $x_inner) - 0.115}] [expr {$y_latch + 1.2}] [expr {max($x_source, $x_inner) + 0.115}] [expr {$y_latch + 2.0}]

    # Opposite output to the gate, on metal3 from the output bus
    set y_from [expr {$side < 0 ? $y_outp : $y_outn}]
    vwire metal3 $x $y_outn $y_pgate 0.3
    via2 $x $y_from v h
    stack13 $x [gate_y $latchn $y_latch] h
}

# LATCH AND RESET PMOS

foreach side {-1 1} {
    set x_inner [expr {$side * 0.865}]
    set x_out [expr {$side * 1.885}]
    set y_pdiff_top [expr {$y_platch + 1.5}]

    # Latch PMOS as four parallel devices, drains paired
    set fingers {}
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$side * (2.4 + 1.05 * $i)}]
        lappend fingers $x
        place $latchp $x $y_platch
        set hand [expr {($i % 2 == 0 ? -1 : 1) * $side}]
        via1 [strip_x $latchp $x $hand] $y_platch v h
        set x_supply [strip_x $latchp $x [expr {-$hand}]]
        vwire metal1 $x_supply $y_pdiff_top $y_pwell_top
        stack13 $x $y_pgate h
    }
    hwire metal3 $y_pgate [expr {$side * 1.18}] [expr {$side * 5.74}] 0.33

    # Output reset PMOS
    set x_reset [expr {$side * 6.6}]
    set y_reset [expr {$y_pclkc - ([dict get $reset gate_y1] + [dict get $reset gate_y2]) / 2.0}]
    place $reset $x_reset $y_reset
    via1 [strip_x $reset $x_reset [expr {-$side}]] $y_platch v h
    set x_supply [strip_x $reset $x_reset $side]
    vwire metal1 $x_supply $y_pwell_bottom [expr {$y_reset}]
    via1 $x_reset $y_pclkc v h

    # Inner node reset PMOS
    set x_resetd [expr {$x_inner - $side * 0.22}]
    set y_resetd [expr {$y_pclkc - ([dict get $resetd gate_y1] + [dict get $resetd gate_y2]) / 2.0}]
    place $resetd $x_resetd $y_resetd
    vwire metal1 $x_inner [expr {$y_latch + 1.5}] [expr {$y_resetd}]
    set x_supply [strip_x $resetd $x_resetd [expr {-$side}]]
    vwire metal1 $x_supply $y_pwell_bottom [expr {$y_resetd}]
    strap [expr {$x_supply - 0.085}] [expr {$y_pwell_bottom - 0.085}] [expr {$x_supply + 0.085}] [expr {$y_pwell_bottom + 0.085}]
    via1 $x_resetd $y_pclkc v h

    hwire metal2 $y_platch [expr {$side * 1.755}] [expr {$side * 6.56}] 0.3

    # Output up to the top edge
    set x_pin [expr {$side * 2.9}]
    via2 $x_pin $y_platch v h
    vwire metal3 $x_pin $y_platch [expr {$y_pwell_top + 0.3}] 0.3
}
hwire metal2 $y_pclkc -6.8 6.8 0.3

# PORTS

label_port CLKC metal2 -$edge_x [expr {$y_clkc - 0.15}] [expr {-$edge_x + 0.3}] [expr {$y_clkc + 0.15}] 1
label_port CLK1 metal2 -$edge_x [expr {$y_clk1 - 0.15}] [expr {-$edge_x + 0.3}] [expr {$y_clk1 + 0.15}] 2
label_port INP metal3 -4.7 -0.1 -4.4 0.2 3
label_port INN metal3 4.4 -0.1 4.7 0.2 4
label_port OUTP metal3 2.75 [expr {$y_pwell_top}] 3.05 [expr {$y_pwell_top + 0.3}] 5
label_port OUTN metal3 -3.05 [expr {$y_pwell_top}] -2.75 [expr {$y_pwell_top + 0.3}] 6
label_port VDDA metal1 -0.5 [expr {$y_pwell_top - 0.115}] 0.5 [expr {$y_pwell_top + 0.115}] 7
label_port VSS metal1 -0.5 -0.115 0.5 0.115 8

# OUTPUT

cellname delete (UNNAMED)
select top cell
writeall force
gds write comparator
quit -noprompt
