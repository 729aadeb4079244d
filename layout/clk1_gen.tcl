drc off
snap internal
tech unlock *
load clk1_gen_work -silent

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc + {args} {
    return [expr [join $args +]]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a generated device by the centre of its diffusion. Every device is
# turned so that its gate runs east to west, with the gate contact at the
# west end (west) or the east end (east).
proc device {name type w l side x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    select cell $name
    set def [instance list celldef $name]
    delete
    if {$type eq "nfet"} {set shift 0.155} else {set shift 0.18}
    if {$side eq "west"} {
        set orient 270
        set ox [expr {$x - $shift}]
    } else {
        set orient 90
        set ox [expr {$x + $shift}]
    }
    box 0 0 0 0
    set use [getcell $def $orient child 0 0 parent ${ox}um ${y}um]
    identify $name
    select clear
}

# Tap ring of band 0.17 um with its contacts, drawn on the outer rectangle
proc ring {diff contact x1 y1 x2 y2} {
    set b 0.17
    foreach layer [list $diff locali] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $b}]
        rect $layer $x1 [expr {$y2 - $b}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $b}] $y2
        rect $layer [expr {$x2 - $b}] $y1 $x2 $y2
    }
    set inset 0.4
    rect $contact [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] [expr {$y1 + $b}]
    rect $contact [expr {$x1 + $inset}] [expr {$y2 - $b}] [expr {$x2 - $inset}] $y2
    rect $contact $x1 [expr {$y1 + $inset}] [expr {$x1 + $b}] [expr {$y2 - $inset}]
    rect $contact [expr {$x2 - $b}] [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
}

proc rail {x1 x2 y1 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

# FLOORPLAN
# The resistor lies along the south edge, the NMOS row sits above it and the
# PMOS row under the north edge. Gates and drains cross the channel between
# the rows in metal1, and the nets run east to west in metal2 tracks there.
set cell_east 30.46
set yn 12.7      ;# NMOS gate centre line
set yp 16.05     ;# PMOS gate centre line
set track_x1 13.7
set track_cb 14.35
set track_clkc 15.0

# BIAS RESISTOR
# res_high_po_0p35 in 12 segments, joined in metal1 so that the ends are both
# on the west side. The west ends stay in place when the length changes.
set bias_length 165.0
set segment_length [expr {round($bias_length / 12.0 * 200.0) / 200.0}]
set segment_half [expr {$segment_length / 2.0}]
set rx [expr {2.73 + $segment_half}]
set ry 5.39
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RB l $segment_length nx 12 guard 1
select cell RB
set def [instance list celldef RB]
delete
box 0 0 0 0
getcell $def 270 child 0 0 parent ${rx}um ${ry}um
select clear

proc segment_y {k} {
    global ry
    return [expr {$ry + ($k - 5.5) * 0.83}]
}
set west1 [expr {$rx - $segment_half - 1.8}]
set west2 [expr {$rx - $segment_half - 0.2}]
set east1 [expr {$rx + $segment_half + 0.2}]
set east2 [expr {$rx + $segment_half + 1.8}]
for {set k 0} {$k < 11} {incr k} {
    set ya [expr {[segment_y $k] - 0.125}]
    set yb [expr {[segment_y [expr {$k + 1}]] + 0.125}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$east1 + 0.3}] $ya [expr {$east2 - 0.3}] $yb
    } else {
        rect metal1 [expr {$west1 + 0.3}] $ya [expr {$west2 - 0.3}] $yb
    }
}

# Left diffusion edges of the device columns
set ring_west [+ $cell_east -26.2]
set ring_east $cell_east
set c1 [+ $ring_west 0.85]   ;# MB
set c2 [+ $ring_west 2.95]   ;# MNS
set c3 [+ $ring_west 7.65]   ;# MP1 and MN1
set c4 [+ $ring_west 9.2]    ;# MCD
set c5 [+ $ring_west 12.0]   ;# MP2 and MN2
set c6 [+ $ring_west 13.7]   ;# MP3 and MN3
set c7 [+ $ring_west 15.4]   ;# MP4 and MN4
set c8 [+ $ring_west 17.0]   ;# MP5 and MN5
set c9 [+ $ring_west 19.2]   ;# MP6 and MN6

# NMOS ROW
device MB   nfet 1    1    east [+ $c1 0.5]  $yn
device MNS  nfet 4    1    west [+ $c2 2]    $yn
device MN1  nfet 0.42 0.15 east [+ $c3 0.21] $yn
device MCD  nfet 2    1    west [+ $c4 1]    $yn
device MN2  nfet 0.42 0.15 west [+ $c5 0.21] $yn
device MN3  nfet 0.42 0.15 west [+ $c6 0.21] $yn
device MN4  nfet 1    0.15 west [+ $c7 0.5]  $yn
device MN5  nfet 1    0.15 east [+ $c8 0.5]  $yn
device MN6  nfet 1.5  0.15 west [+ $c9 0.75] $yn

# PMOS ROW
device MP1  pfet 0.42 0.15 east [+ $c3 0.21] $yp
device MP2  pfet 0.84 0.15 west [+ $c5 0.42] $yp
device MP3  pfet 0.84 0.15 west [+ $c6 0.42] $yp
device MP4  pfet 0.84 0.15 west [+ $c7 0.42] $yp
device MP5  pfet 0.84 0.15 east [+ $c8 0.58] $yp
device MP6  pfet 6    0.15 west [+ $c9 3]    $yp

# GUARD RINGS
ring psd psc $ring_west 11.2 $ring_east 14.17
ring nsd nsc [+ $ring_west 0.2] 15.0 [+ $ring_east -0.2] 17.09
rect nwell [+ $ring_west 0.02] 14.82 [+ $ring_east -0.02] 17.27

# SUPPLY RAILS
# VSS covers the top band of the resistor ring and the bottom band of the
# NMOS ring, and VDDA the top band of the PMOS ring.
rail 0 $cell_east 10.55 11.45
rect mcon 0.4 10.61 [+ $cell_east -0.4] 10.78
rect mcon [+ $ring_west 0.4] 11.2 [+ $ring_east -0.4] 11.37
rail 0 $cell_east 16.75 17.3
rect mcon [+ $ring_west 0.6] 16.92 [+ $ring_east -0.6] 17.09

# Sources to the rails, one stub per device the width of its strip
foreach {x1 x2 top} [list $c1 [+ $c1 1] 11.94  $c2 [+ $c2 4] 11.94  $c4 [+ $c4 2] 11.94 \
                         $c5 [+ $c5 0.42] 12.365  $c6 [+ $c6 0.42] 12.365 \
                         $c8 [+ $c8 1] 12.365  $c9 [+ $c9 1.5] 12.365] {
    rect metal1 $x1 11.3 $x2 [+ $top 0.1]
}
foreach {x1 x2} [list $c3 [+ $c3 0.42]  $c5 [+ $c5 0.84]  $c6 [+ $c6 0.84] \
                     $c7 [+ $c7 0.84]  [+ $c8 0.16] [+ $c8 1]  $c9 [+ $c9 6]] {
    rect metal1 $x1 16.3 $x2 16.9
}

# LOCAL NETS
# NB: drain and gate of MB with the gate of MNS
rect metal1 [+ $c1 0.7] 13.0 [+ $c1 1.39] 13.46
rect metal1 [+ $c1 1.16] 12.5 [+ $c2 -0.16] 12.9
# NS: MNS drain to MN1 source
rect metal1 [+ $c2 3.95] 13.23 [+ $c3 -0.28] 13.46
rect metal1 [+ $c3 -0.53] 12.365 [+ $c3 -0.28] 13.46
rect metal1 [+ $c3 -0.53] 12.365 [+ $c3 0.05] 12.595
# MCD source and drain together
rect metal1 [+ $c4 1.7] 11.94 [+ $c4 2] 13.46
# NN: MN4 source to MN5 drain
rect metal1 [+ $c7 0.95] 12.365 [+ $c7 1.4] 12.595
rect metal1 [+ $c7 1.15] 12.365 [+ $c7 1.4] 13.035
rect metal1 [+ $c7 1.15] 12.805 [+ $c8 0.05] 13.035
# CB: MP4 and MP5 drains
rect metal1 [+ $c7 0.8] 15.715 [+ $c8 0.2] 15.945

# CHANNEL
# Gate lines join the contact heads of each pair, drain lines join the drains.
rect metal1 [+ $c3 0.58] 12.555 [+ $c3 0.855] 16.195      ;# CLKC, MP1 and MN1
rect metal1 [+ $c4 -0.39] 12.22 [+ $c4 -0.16] [+ $track_x1 0.16]  ;# X1, MCD
rect metal1 [+ $c5 -0.435] 12.555 [+ $c5 -0.16] 16.195    ;# X1, MP2 and MN2
rect metal1 [+ $c6 -0.435] 12.555 [+ $c6 -0.16] 16.195    ;# D1, MP3 and MN3
rect metal1 [+ $c7 -0.435] 12.555 [+ $c7 -0.16] 16.195    ;# CLKC, MP4 and MN4
rect metal1 [+ $c8 1.16] 12.555 [+ $c8 1.435] 16.195      ;# DB, MP5 and MN5
rect metal1 [+ $c9 -0.435] 12.555 [+ $c9 -0.16] 16.195    ;# CB, MP6 and MN6
rect metal1 $c3 12.805 [+ $c3 0.3] 15.945                 ;# X1
rect metal1 [+ $c5 0.12] 12.805 [+ $c5 0.42] 15.945       ;# D1
rect metal1 [+ $c6 0.12] 12.805 [+ $c6 0.42] 15.945       ;# DB
rect metal1 [+ $c7 0.5] 12.805 [+ $c7 0.8] 15.945         ;# CB

# X1 and DB
via1 [+ $c3 0.15] $track_x1
via1 [+ $c4 -0.275] $track_x1
via1 [+ $c5 -0.3] $track_x1
rect metal2 [+ $c3 -0.01] [+ $track_x1 -0.16] [+ $c5 -0.14] [+ $track_x1 0.16]
via1 [+ $c6 0.27] $track_x1
via1 [+ $c8 1.3] $track_x1
rect metal2 [+ $c6 0.11] [+ $track_x1 -0.16] [+ $c8 1.46] [+ $track_x1 0.16]

# D1 and CB
via1 [+ $c5 0.27] $track_cb
via1 [+ $c6 -0.3] $track_cb
rect metal2 [+ $c5 0.11] [+ $track_cb -0.16] [+ $c6 -0.14] [+ $track_cb 0.16]
via1 [+ $c7 0.65] $track_cb
via1 [+ $c9 -0.3] $track_cb
rect metal2 [+ $c7 0.49] [+ $track_cb -0.16] [+ $c9 -0.14] [+ $track_cb 0.16]

# CLKC from the east edge
via1 [+ $c3 0.72] $track_clkc
via1 [+ $c7 -0.3] $track_clkc
rect metal2 [+ $c3 0.56] [+ $track_clkc -0.16] $cell_east [+ $track_clkc 0.16]

# CLK1 OUTPUT
# The output runs 0.6 um wide in metal1 to the east edge, since it drives the
# ten footers of the comparator.
rect metal1 [+ $c9 0.9] 12.805 [+ $c9 1.5] 15.945
rect metal1 [+ $c9 0.9] 13.9 $cell_east 14.5

# BIAS WIRING
# NB climbs from the last segment to the NMOS row in metal2, and VDDA reaches
# the first segment in metal2 along the west edge.
set nb_y [segment_y 11]
via1 2.425 $nb_y
rect metal1 2.2 [expr {$nb_y - 0.16}] 2.785 [expr {$nb_y + 0.16}]
rect metal2 2.265 $nb_y 2.585 12.7
rect metal2 2.265 12.54 [+ $c1 1.735] 12.86
via1 [+ $c1 1.575] 12.7
set vdda_y [segment_y 0]
rect metal1 0.2 [expr {$vdda_y - 0.125}] 1.0 [expr {$vdda_y + 0.125}]
via1 0.36 $vdda_y
via1 0.36 17.0
rect metal2 0.2 $vdda_y 0.52 17.0

# PORTS
proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
port_label CLKC metal2 [expr {$cell_east - 0.3}] [expr {$track_clkc - 0.16}] $cell_east [expr {$track_clkc + 0.16}] 1
port_label CLK1 metal1 [expr {$cell_east - 0.3}] 13.9 $cell_east 14.5 2
port_label VDDA metal1 [expr {$cell_east - 0.3}] 16.75 $cell_east 17.3 3
port_label VSS metal1 [expr {$cell_east - 0.3}] 10.55 $cell_east 11.45 4

# OUTPUT
# The cell is flattened so that the GDS and .mag hold no generated subcells,
# whose names can repeat between cells drawn in the same folder.
select top cell
flatten clk1_gen
load clk1_gen
save clk1_gen.mag
gds write clk1_gen.gds
quit -noprompt
