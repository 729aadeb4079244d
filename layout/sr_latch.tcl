drc off
snap internal
load sr_latch_work -silent

# SIZES
# W and L of each device kind, as in the schematic
set inverter_p {3.0 0.15}   ;# MPS, MPR
set inverter_n {1.5 0.15}   ;# MNS, MNR
set latch_p {3.0 0.15}      ;# MPB1, MPB2, MPQ1, MPQ2
set latch_n {1.0 0.15}      ;# MNB1, MNB2, MNQ1, MNQ2

# DRAWING HELPERS

# Coordinates are in um on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# A via of the minimum size, with each metal stretched along the direction
# given (h or v) to meet the one-side enclosure rules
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

# Tap line on its centre line with its contacts and a metal1 strap over it
proc tapline {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect locali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    hwire metal1 $y [expr {$x1 - 0.085}] [expr {$x2 + 0.085}]
}

proc label_port {name layer x1 y1 x2 y2 index} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# DEVICES

# Kit cells without guard rings, placed by the centre of the diffusion. Only
# the NMOS has a gate contact, on its top side, because one poly line joins
# the two gates of a column.
array set devices {}

proc device_cell {type size contact} {
    global devices
    lassign $size width length
    set key "$type $size $contact"
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    set top [cellname list self]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch w $width l $length nf 1 m 1 \
        guard 0 topc $contact botc 0
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    select top cell
    expand
    if {[string match n* $type]} {
        set strips ndiffc
    } else {
        set strips pdiffc
    }
    select clear
    select area $strips
    lassign [select bbox] sx1 sy1 sx2 sy2
    select clear
    select area nwell
    set well_box [select bbox]
    set pad {0 0 0 0}
    if {$contact} {
        select clear
        select area polycont
        set pad [select bbox]
    }
    select clear
    load $top

    set unit 0.005
    set cx [expr {($sx1 + $sx2) * $unit / 2.0}]
    set cy [expr {($sy1 + $sy2) * $unit / 2.0}]
    lassign $pad px1 py1 px2 py2
    # n-well below the diffusion
    set well [expr {$cy - $width / 2.0 - [lindex $well_box 1] * $unit}]
    set geometry [dict create name $name cx $cx cy $cy length $length \
        strip [expr {($sx2 - $sx1) * $unit / 2.0 - 0.085}] \
        half [expr {$width / 2.0}] \
        pad [expr {($py1 + $py2) * $unit / 2.0 - $cy}] \
        well $well]
    set devices($key) $geometry
    return $geometry
}

proc place {geometry x y} {
    set ox [expr {$x - [dict get $geometry cx]}]
    set oy [expr {$y - [dict get $geometry cy]}]
    box 0 0 0 0
    getcell [dict get $geometry name] child 0 0 parent [grid $ox]um [grid $oy]um
}

proc strip_x {geometry x side} {
    return [expr {$x + $side * [dict get $geometry strip]}]
}

set inverter_pcell [device_cell pfet_01v8 $inverter_p 0]
set inverter_ncell [device_cell nfet_01v8 $inverter_n 1]
set latch_pcell [device_cell pfet_01v8 $latch_p 0]
set latch_ncell [device_cell nfet_01v8 $latch_n 1]

# FLOORPLAN

# NMOS row over the VSS tap line, PMOS row under the VDDA tap line, gate
# contacts between them. The set half (SB, S, QB) lies left of the centre line
# and the reset half (RB, R, Q) is its mirror image, so OUTN and OUTP see the
# same load. Columns from the centre out: NOR on the other output, NOR on the
# own inverter, input inverter.
set strip [dict get $latch_ncell strip]
set pitch [expr {2 * $strip + 0.66}]
set x_nor_other [expr {0.78 + $strip}]
set x_nor_own [expr {$x_nor_other + $pitch}]
set x_inverter [expr {$x_nor_own + $pitch}]
set x_input [expr {$x_inverter + $strip + 0.48}]
set x_edge [expr {$x_input + 0.3}]
set x_cross 0.35

set wn [expr {max([lindex $inverter_n 0], [lindex $latch_n 0])}]
set wp [expr {max([lindex $inverter_p 0], [lindex $latch_p 0])}]
set y_vss 0.0
set y_ntop [expr {$y_vss + 0.36 + $wn}]
set y_pad [expr {$y_ntop + [dict get $latch_ncell pad] - [dict get $latch_ncell half]}]
set y_pbottom [expr {$y_ntop + 0.36 + [dict get $latch_pcell well]}]
set y_ptop [expr {$y_pbottom + $wp}]
set y_vdda [expr {$y_ptop + 0.36}]
set y_out [expr {max($y_pbottom + $wp / 2.0, $y_pad + 1.6)}]
set y_cross_up [expr {$y_out + 0.8}]
set y_cross_down [expr {max($y_out - 0.8, $y_pad + 0.8)}]

# WELLS AND TAPS

tapline p -$x_edge $x_edge $y_vss
tapline n -$x_edge $x_edge $y_vdda
rect nwell [expr {-$x_edge - 0.265}] [expr {$y_pbottom - [dict get $latch_pcell well]}] [expr {$x_edge + 0.265}] [expr {$y_vdda + 0.265}]

# NMOS and PMOS of one gate, with the source strips given (-1 left, +1 right,
# 0 none) tied to their rails
proc column {x pcell ncell psource nsource} {
    global y_vss y_vdda y_ntop y_pbottom y_pad
    set pheight [expr {2 * [dict get $pcell half]}]
    set nheight [expr {2 * [dict get $ncell half]}]
    place $pcell $x [expr {$y_pbottom + $pheight / 2.0}]
    place $ncell $x [expr {$y_ntop - $nheight / 2.0}]
    vwire poly $x $y_pad $y_pbottom [dict get $pcell length]
    if {$psource != 0} {
        set xp [strip_x $pcell $x $psource]
        vwire metal1 $xp [expr {$y_pbottom + $pheight - 0.1}] $y_vdda
    }
    set xn [strip_x $ncell $x $nsource]
    vwire metal1 $xn $y_vss [expr {$y_ntop - $nheight + 0.1}]
}

# HALVES

foreach side {-1 1} {
    set inward [expr {-$side}]
    set x1 [expr {$side * $x_inverter}]
    set x2 [expr {$side * $x_nor_own}]
    set x3 [expr {$side * $x_nor_other}]

    # Columns
    column $x1 $inverter_pcell $inverter_ncell $side $side
    column $x2 $latch_pcell $latch_ncell $side $side
    column $x3 $latch_pcell $latch_ncell 0 $inward

    # Inverter output to the next gate
    set x_inner [strip_x $inverter_ncell $x1 $inward]
    set x_channel [expr {$x_inner + $inward * 0.195}]
    vwire metal1 $x_channel [expr {$y_ntop - 0.3}] [expr {$y_pbottom + 0.3}]
    hwire metal1 $y_pad $x_channel [expr {$x2 + $inward * 0.145}]

    # Series node and NMOS drains
    set xa [strip_x $latch_pcell $x2 $inward]
    set xb [strip_x $latch_pcell $x3 $side]
    rect metal1 [expr {$xa - $inward * 0.115}] [expr {$y_ptop - 0.5}] [expr {$xb + $inward * 0.115}] [expr {$y_ptop - 0.2}]
    set y_bridge [expr {$y_ntop - [lindex $latch_n 0] / 2.0}]
    rect metal1 [expr {$xa - $inward * 0.115}] [expr {$y_bridge - 0.2}] [expr {$xb + $inward * 0.115}] [expr {$y_bridge + 0.2}]

    # Output to the PMOS drain and out to the edge
    set x_between [expr {($x2 + $x3) / 2.0}]
    via1 $x_between $y_bridge v v
    vwire metal2 $x_between $y_bridge $y_out 0.26
    via1 [strip_x $latch_pcell $x3 $inward] $y_out v h
    hwire metal2 $y_out [expr {$side * $x_edge}] [expr {$side * $x_cross}] 0.26
    via2 [expr {$side * $x_cross}] $y_out h v

    # Input from the bottom edge
    set x_in [expr {$side * $x_input}]
    vwire metal2 $x_in [expr {$y_vss - 0.115}] $y_pad 0.26
    via1 $x_in $y_pad h h
    hwire metal1 $y_pad $x_in $x1

    # Gate of the NOR on the other output
    via1 $x3 $y_pad h h
    via2 $x3 $y_pad h v
}

# CROSS-COUPLING

# QB turns above its output track and Q below it
set cross_left [expr {-$x_cross - 0.15}]
set cross_right [expr {$x_nor_other + 0.15}]
vwire metal3 -$x_cross $y_out $y_cross_up 0.3
hwire metal3 $y_cross_up $cross_left $cross_right 0.3
vwire metal3 $x_nor_other $y_pad $y_cross_up 0.3
vwire metal3 $x_cross $y_cross_down $y_out 0.3
hwire metal3 $y_cross_down -$cross_right [expr {-$cross_left}] 0.3
vwire metal3 -$x_nor_other $y_pad $y_cross_down 0.3

# PORTS

set y_port_low [expr {$y_vss - 0.115}]
label_port SB metal2 [expr {-$x_input - 0.13}] $y_port_low [expr {-$x_input + 0.13}] [expr {$y_port_low + 0.3}] 1
label_port RB metal2 [expr {$x_input - 0.13}] $y_port_low [expr {$x_input + 0.13}] [expr {$y_port_low + 0.3}] 2
label_port Q metal2 [expr {$x_edge - 0.3}] [expr {$y_out - 0.13}] $x_edge [expr {$y_out + 0.13}] 3
label_port QB metal2 -$x_edge [expr {$y_out - 0.13}] [expr {-$x_edge + 0.3}] [expr {$y_out + 0.13}] 4
label_port VDDA metal1 -0.5 [expr {$y_vdda - 0.115}] 0.5 [expr {$y_vdda + 0.115}] 5
label_port VSS metal1 -0.5 [expr {$y_vss - 0.115}] 0.5 [expr {$y_vss + 0.115}] 6

# OUTPUT
# The cell is flattened so that the GDS and .mag hold no generated subcells,
# whose names can repeat between cells drawn in the same folder.
select top cell
flatten sr_latch
load sr_latch
save sr_latch.mag
gds write sr_latch.gds
quit -noprompt
