drc off
snap internal
load comparator_group -silent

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

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Vias of the minimum size from the kit's own drawing procedures, and a stack
# of them between two metal levels on one spot
proc via {level x y} {
    set size [lindex {0 0.26 0.28 0.32} $level]
    set half [expr {$size / 2.0}]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Metal3 between two vias gets a square pad of its minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level == 2 && $to > 3} {
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc label_port {name layer pin index} {
    setbox {*}$pin
    paint $layer
    label $name c $layer
    port make $index
}

proc label_net {name layer pin} {
    setbox {*}$pin
    label $name c $layer
}

# CELLS

# Each cell is placed by its origin, after a turn given in degrees
proc place {cell instance orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $instance
    select clear
}

proc replace {cell instance orient x y} {
    select cell $instance
    delete
    place $cell $instance $orient $x $y
}

# Pin and cell boxes in um in the group
proc pin {instance name} {
    findlabel $instance/$name
    return [lmap value [box values] {expr {$value * 0.005}}]
}

proc bounds {instance} {
    select cell $instance
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

proc middle_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

proc middle_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

# PLACEMENT

# The comparator sits at the origin with its outputs on the top edge. The SR
# latch and the trim array, turned half a turn so its outputs face down, are
# centred on the comparator's outputs: the latch in the channel above the
# comparator and the trim array above the latch. The CLK1 generator sits to
# the left, its CLK1 output level with the comparator's CLK1 input.
place comparator xcomparator 0 0 0
set x_centre [expr {([middle_x [pin xcomparator OUTP]] + [middle_x [pin xcomparator OUTN]]) / 2.0}]
set y_track [expr {[lindex [bounds xcomparator] 3] + 0.35}]

place sr_latch xsr_latch 0 0 0
set dx [expr {$x_centre - ([middle_x [pin xsr_latch SB]] + [middle_x [pin xsr_latch RB]]) / 2.0}]
set dy [expr {$y_track + 0.45 - [lindex [bounds xsr_latch] 1]}]
replace sr_latch xsr_latch 0 $dx $dy

place trim_array xtrim_array 180 0 0
set dx [expr {$x_centre - ([middle_x [pin xtrim_array OUTP]] + [middle_x [pin xtrim_array OUTN]]) / 2.0}]
set dy [expr {[lindex [bounds xsr_latch] 3] + 0.8 - [lindex [bounds xtrim_array] 1]}]
replace trim_array xtrim_array 180 $dx $dy

place clk1_gen xclk1_gen 0 0 0
set dx [expr {[lindex [bounds xcomparator] 0] - 1.8 - [lindex [bounds xclk1_gen] 2]}]
set dy [expr {[middle_y [pin xcomparator CLK1]] - [middle_y [pin xclk1_gen CLK1]]}]
replace clk1_gen xclk1_gen 0 $dx $dy

# Supply trunks right of the trim array, and the left VDDA trunk mirrored
set x_vss [expr {[lindex [bounds xtrim_array] 2] + 1.0}]
set x_vdda [expr {$x_vss + 1.0}]
set x_vdda_left [expr {2 * $x_centre - $x_vdda}]

# OUTP AND OUTN

# Each output rises to a track just above the comparator, which reaches the
# SR latch input, and climbs over the latch on metal3 to the trim array pin.
# A femtofarad between OUTP and OUTN is about 1.3 mV of offset, so the
# routes are mirror images about the centre line, and every wire that crosses
# one crosses the other at the mirrored place.
foreach {net input} {OUTP RB OUTN SB} {
    set source [pin xcomparator $net]
    set latch [pin xsr_latch $input]
    set trim [pin xtrim_array $net]
    set x_source [middle_x $source]
    set x_latch [middle_x $latch]
    set x_trim [middle_x $trim]
    set y_trim [middle_y $trim]
    set xs [lsort -real [list $x_source $x_latch $x_trim]]

    vwire metal3 $x_source [lindex $source 1] $y_track
    hwire metal3 $y_track [lindex $xs 0] [lindex $xs end]
    vwire metal3 $x_trim $y_track $y_trim

    via 2 $x_latch $y_track
    vwire metal2 $x_latch $y_track [lindex $latch 3] 0.26

    label_net $net metal3 [list [expr {$x_trim - 0.15}] [expr {$y_track - 0.15}] [expr {$x_trim + 0.15}] [expr {$y_track + 0.15}]]
}

# CLK1 AND CLKC

# CLK1 runs straight across the gap. CLKC steps up to the comparator's input
# on metal2, which needs both CLKC pins above the CLK1 pins.
set clk1_out [pin xclk1_gen CLK1]
set clk1_in [pin xcomparator CLK1]
set x_via [expr {[lindex $clk1_out 2] + 0.45}]
set y_clk1 [middle_y $clk1_in]
rect metal1 [lindex $clk1_out 0] [lindex $clk1_out 1] [expr {$x_via + 0.2}] [lindex $clk1_out 3]
via 1 $x_via $y_clk1
hwire metal2 $y_clk1 $x_via [lindex $clk1_in 2]
label_net CLK1 metal2 [list $x_via [expr {$y_clk1 - 0.15}] [expr {$x_via + 0.3}] [expr {$y_clk1 + 0.15}]]

set clkc_out [pin xclk1_gen CLKC]
set clkc_in [pin xcomparator CLKC]
set x_step [expr {[lindex $clkc_in 0] - 0.5}]
set y_from [middle_y $clkc_out]
set y_to [middle_y $clkc_in]
if {min($y_from, $y_to) < $y_clk1 + 0.6} {
    error "comparator_group: a CLKC pin lies level with or below CLK1"
}
hwire metal2 $y_from [lindex $clkc_out 0] $x_step
vwire metal2 $x_step $y_from $y_to
hwire metal2 $y_to $x_step [lindex $clkc_in 2]

# DECISION

# DECISION leaves on metal4 to the right and DECISIONB has a stub to the
# left, clear of the OUTP and OUTN routes, which climb inside the latch's
# outputs.
set x_end [expr {$x_vdda + 1.0}]
set x_stub [expr {2 * $x_centre - [middle_x [pin xtrim_array OUTP]] - 1.0}]
foreach {net x_to} [list Q $x_end QB $x_stub] {
    set output [pin xsr_latch $net]
    set x [middle_x $output]
    set y [middle_y $output]
    stack $x $y 2 4
    hwire metal4 $y $x $x_to
    set y_$net $y
}

# VSS

# A bus under the comparator joins its VSS and the generator's to the right
# trunk, which reaches the SR latch's VSS rail and the trim array's pin. The
# latch's rail is drawn out to both sides.
set comparator_vss [pin xcomparator VSS]
set y_bus [expr {[lindex [bounds xcomparator] 1] - 0.6}]
rect metal1 [lindex $comparator_vss 0] $y_bus [lindex $comparator_vss 2] [lindex $comparator_vss 3]

set clk1_vss [pin xclk1_gen VSS]
set x_drop [expr {[lindex $clk1_vss 2] + 0.45}]
rect metal1 [lindex $clk1_vss 0] [lindex $clk1_vss 1] [expr {$x_drop + 0.25}] [lindex $clk1_vss 3]
vwire metal1 $x_drop [middle_y $clk1_vss] $y_bus 0.5
hwire metal1 $y_bus $x_drop $x_vss 0.5
via 1 $x_vss $y_bus

set latch_vss [pin xsr_latch VSS]
set y_latch_vss [middle_y $latch_vss]
hwire metal1 $y_latch_vss [expr {2 * $x_centre - $x_vss}] $x_vss 0.23
via 1 $x_vss $y_latch_vss

set trim_vss [pin xtrim_array VSS]
set y_trim_vss [expr {[lindex $trim_vss 1] + 1.0}]
vwire metal2 $x_vss $y_bus $y_trim_vss
hwire metal2 $y_trim_vss [middle_x $trim_vss] $x_vss

# VDDA

# The comparator's VDDA reaches the SR latch's VDDA rail on a metal4 spine up
# the centre line, inside the OUTP and OUTN routes. The latch's rail is drawn
# out to both trunks: the right one climbs to the trim array's pin and the
# left one comes down to the generator.
set comparator_vdda [pin xcomparator VDDA]
set latch_vdda [pin xsr_latch VDDA]
set x_spine [middle_x $comparator_vdda]
set y_spine [middle_y $comparator_vdda]
set y_latch_vdda [middle_y $latch_vdda]
via 1 $x_spine $y_spine
vwire metal2 $x_spine $y_spine $y_track 0.26
stack $x_spine $y_track 2 4
vwire metal4 $x_spine $y_track $y_latch_vdda
hwire metal4 $y_latch_vdda $x_spine [middle_x $latch_vdda]
stack [middle_x $latch_vdda] $y_latch_vdda 1 4

hwire metal1 $y_latch_vdda $x_vdda_left $x_vdda 0.23
via 1 $x_vdda $y_latch_vdda
stack $x_vdda_left $y_latch_vdda 1 3

set trim_vdda [pin xtrim_array VDDA]
set y_trim_vdda [middle_y $trim_vdda]
hwire metal1 $y_trim_vdda [middle_x $trim_vdda] $x_vdda
via 1 $x_vdda $y_trim_vdda
vwire metal2 $x_vdda $y_latch_vdda $y_trim_vdda

set clk1_vdda [pin xclk1_gen VDDA]
set x_rise [middle_x $clk1_vdda]
set y_rise [middle_y $clk1_vdda]
set y_over [expr {[lindex [bounds xclk1_gen] 3] + 0.6}]
via 1 $x_rise $y_rise
vwire metal2 $x_rise $y_rise $y_over 0.26
via 2 $x_rise $y_over

# The run takes the via pad's height, because a step of a few nanometres
# where it leaves the pad makes a notch against the trunk.
hwire metal3 $y_over $x_rise $x_vdda_left 0.33
vwire metal3 $x_vdda_left $y_over $y_latch_vdda

# PORTS

label_port CLKC metal2 [list [expr {$x_step - 0.15}] [expr {$y_to - 0.45}] [expr {$x_step + 0.15}] [expr {$y_to - 0.15}]] 1
label_port INP metal3 [pin xcomparator INP] 2
label_port INN metal3 [pin xcomparator INN] 3
foreach name {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} index {4 5 6 7 8} {
    label_port $name metal2 [pin xtrim_array $name] $index
}
label_port DECISION metal4 [list [expr {$x_end - 0.15}] [expr {$y_Q - 0.15}] [expr {$x_end + 0.15}] [expr {$y_Q + 0.15}]] 9
label_port VDDA metal2 [list [expr {$x_vdda - 0.15}] [expr {$y_trim_vdda - 0.45}] [expr {$x_vdda + 0.15}] [expr {$y_trim_vdda - 0.15}]] 10
label_port VSS metal2 [list [expr {$x_vss - 0.15}] [expr {$y_trim_vss - 0.45}] [expr {$x_vss + 0.15}] [expr {$y_trim_vss - 0.15}]] 11

# OUTPUT

select top cell
save comparator_group.mag
gds write comparator_group.gds
quit -noprompt
