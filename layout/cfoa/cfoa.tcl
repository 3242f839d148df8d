# ----------------------------------------------------------------------------
# cfoa.tcl    Drawn CFOA with isolated follower wells
# ----------------------------------------------------------------------------
# Source in Magic with the kit's ihp-sg13g2.magicrc; it draws cell cfoa in
# microns and leaves saving to the caller.

# ============================================================================
# Device sizes
# ============================================================================
# finger width, length, fingers of one unit; the unit counts are in the rows

set size(mirror_p)   {10   2  2}    ;# MPM1/MPC1 3 units, MPM2/MPC2 5 units
set size(source_p)   {10   2  2}    ;# MP1S, MP5S
set size(shift_p)    {8.5  1  5}    ;# MP1, MP5, two halves each
set size(output_px)  {8.5  1  15}   ;# MP4
set size(output_pw)  {8.5  1  25}   ;# MP8, two halves
set size(shift_n)    {5    1  2}    ;# MN2, MN6, two halves each
set size(output_nx)  {5    1  6}    ;# MN3
set size(output_nw)  {5    1  20}   ;# MN7
set size(sink_n)     {5    2  2}    ;# MN2S, MN6S
set size(mirror_n)   {5    2  1}    ;# MNM1/MNC1 3 units, MNM2/MNC2 5 units

# mirror order, A for the input side (3 units), B for the output side (5)
set pattern {B A B B A B A B}

# ============================================================================
# Geometry of the kit's generators
# ============================================================================
# Read from drawn devices: finger pitch l + 0.38, guard ring 0.51 outside the
# outer contact column and 0.59 beyond the finger, gate bars 0.22 beyond it.

proc pitch {length} { expr {$length + 0.38} }

proc column {x size index} {
    lassign $size width length fingers
    expr {$x + ($index - $fingers / 2.0) * [pitch $length]}
}

proc ring_x {size} {
    lassign $size width length fingers
    expr {$fingers * [pitch $length] / 2.0 + 0.51}
}

proc ring_y {size} { expr {[lindex $size 0] / 2.0 + 0.59} }
proc bar_y  {size} { expr {[lindex $size 0] / 2.0 + 0.22} }

# ============================================================================
# Drawing primitives
# ============================================================================

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc hbar {layer x0 x1 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - 0.15}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + 0.15}] [expr {$y + $half}]
}

proc vbar {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - 0.15}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + 0.15}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Unit with its guard ring, drawn once in a cell of its own and placed by its
# origin, because the kit's generators always draw at the origin. Gates 0
# leaves the gate contacts on Metal1 only (dummies).
proc transistor {kind x y size {gates 100}} {
    lassign $size width length fingers
    set name [string map {. p} "cfoa_${kind}_${width}_${length}_${fingers}_$gates"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box 0 0 0 0
        sg13g2::sg13_hv_${kind}_draw [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
            [list w $width l $length nf $fingers guard 1 doports 0 conn_gates 1 \
                 viasrc 0 viadrn 0 viagate $gates]]
        property FIXED_BBOX ""
        load cfoa_draft
    }
    box $x $y $x $y
    getcell $name child 0 0 parent $x $y
}

# source column 0 strapped to the guard ring, which is the body
proc body_strap {x y size} {
    set left [expr {$x - [ring_x $size]}]
    rect m1 [expr {$left - 0.08}] [expr {$y - 0.2}] [expr {[column $x $size 0] + 0.13}] [expr {$y + 0.2}]
}

# Follower PMOS n-well on its source net, listed for its junction to the
# substrate, which Magic does not extract. The well reaches 0.77 um beyond
# the guard ring.
set nwells {}
proc own_well {net size} {
    lappend ::nwells [list $net [expr {2 * ([ring_x $size] + 0.77)}] [expr {2 * ([ring_y $size] + 0.77)}]]
}

# dummy: gate to column 0 on Metal1, every column on the rail
proc dummy_tie {x y size} {
    set bar [expr {$y + [bar_y $size]}]
    set x0 [column $x $size 0]
    rect m1 [expr {$x0 - 0.13}] $y [expr {$x0 + 0.13}] [expr {$bar + 0.08}]
    rect m1 [expr {$x0 - 0.13}] [expr {$bar - 0.08}] [expr {$x0 + 0.6}] [expr {$bar + 0.08}]
}

# isolated p-well: NBulay box under a thick-oxide n-well ring
proc isolation {x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    sg13g2::hvdeep_nwell_draw

    # The generator leaves the top and bottom ring taps 0.31 um wide, and the
    # ThickGateOx grown from them fails TGO.f. Both taps are widened inwards by
    # 0.06 um, and the ring with them to keep NW.e1.
    foreach {tap well} [list [expr {$y1 - 0.185}] [expr {$y1 - 0.805}] \
                             [expr {$y0 + 0.125}] [expr {$y0 + 0.745}]] {
        rect hvnsd [expr {$x0 + 0.125}] $tap [expr {$x1 - 0.125}] [expr {$tap + 0.06}]
        rect nwell [expr {$x0 + 0.745}] $well [expr {$x1 - 0.745}] [expr {$well + 0.06}]
    }
}

# ring tap of an isolated well, on Metal1 widened for its Via1
proc ring_tap {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
}

# substrate tie strip under a Metal2 track
proc tie {x0 x1 y} {
    box $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    sg13g2::hvsubconn_draw
    rect m1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    for {set x [expr {$x0 + 0.5}]} {$x < $x1} {set x [expr {$x + 4.0}]} {
        via via1 $x $y
    }
    to_spine VSS $x0 $y
}

# Metal2 track from x to the net's trunk
proc to_spine {net x y} {
    global trunk
    hbar m2 $x $trunk($net) $y
    via via2 $trunk($net) $y
}

# tap on the row track of the net; the track is drawn by finish_row
proc tap {row net x} {
    global y track tapped
    via via1 $x [expr {$y($row) + [dict get $track($row) $net]}]
    lappend tapped($row,$net) $x
}

# column taps of a unit: columns is a list of index net
proc taps {row x size columns} {
    foreach {index net} $columns {
        tap $row $net [column $x $size $index]
    }
}

# each row track from its farthest tap to its trunk
proc finish_row {row} {
    global y track tapped spine_left
    dict for {net offset} $track($row) {
        if {![info exists tapped($row,$net)]} continue
        set xs [lsort -real $tapped($row,$net)]
        if {$net in $spine_left} {
            to_spine $net [lindex $xs end] [expr {$y($row) + $offset}]
        } else {
            to_spine $net [lindex $xs 0] [expr {$y($row) + $offset}]
        }
    }
}

# gate bar to a gap track through a Metal3 stub, then to the trunk
proc gate {net x ybar ytrack} {
    hbar m2 [expr {$x - 0.25}] [expr {$x + 0.25}] $ybar 0.2
    via via2 $x $ybar
    vbar m3 $x $ybar $ytrack
    via via2 $x $ytrack
    to_spine $net $x $ytrack
}

# columns of a unit with sources on one net and drains on another
proc split {size source drain} {
    set fingers [lindex $size 2]
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns $index [expr {$index % 2 ? $drain : $source}]
    }
    return $columns
}

load cfoa_draft
select top cell
erase *
units microns
snap internal

# ============================================================================
# Floorplan
# ============================================================================
# Rows from VDD at the top to VSS at the bottom. Rows of one well net abut
# and share their guard rings; different wells keep NW.b1, NBL.b and NBL.d.

array set y {
    mirror_p      0.0
    cascode_p   -11.18
    follower_px -25.2
    follower_pz -38.6
    follower_pw -51.7
    follower_nx -64.8
    follower_nw -76.79
    cascode_n   -86.39
    mirror_n    -92.57
}

# row tracks on Metal2, offsets from the row's centre line
set track(mirror_p)    {VDD 1.8  PA 1.2  PB 0.6  A1 0.0  A2 -0.6}
set track(cascode_p)   {VDD 1.8  PA 1.2  PB 0.6  DP 0.0  Z  -0.6}
set track(follower_px) {A1  1.8  VSS 1.2 X  0.6  DN 0.0}
set track(follower_pz) {A2  1.8  VSS 1.2 W  0.6}
set track(follower_pw) {A2  1.8  VSS 1.2 W  0.6}
set track(follower_nx) {B1  1.8  VDD 1.2 X  0.6  DP 0.0}
set track(follower_nw) {B2  1.8  VDD 1.2 W  0.6}
set track(cascode_n)   {VSS 1.8  NA 1.2  NB 0.6  DN 0.0  Z  -0.6}
set track(mirror_n)    {VSS 1.8  NA 1.2  NB 0.6  B1 0.0  B2 -0.6}

# spine trunks on Metal3, left and right of the rows
set spine_left  {VDD VBP VBPC PA A1 Y X DP B1 VBN NA}
set spine_right {VSS PB Z DN A2 B2 W VBNC NB}
set core_left   0.0
set core_right  69.36
set spine_top    8.0
set spine_bottom -98.0
set index 0
foreach net $spine_left {
    set trunk($net) [expr {$core_left - 1.5 - 0.6 * $index}]
    incr index
}
set index 0
foreach net $spine_right {
    set trunk($net) [expr {$core_right + 1.5 + 0.6 * $index}]
    incr index
}
foreach net [concat $spine_left $spine_right] {
    vbar m3 $trunk($net) $spine_bottom $spine_top
}

# ============================================================================
# P mirror row: MP1S, MP5S, dummy, 8 mirror units, dummy
# ============================================================================

set row mirror_p
set pitch_p [expr {2 * [ring_x $size(mirror_p)]}]
proc unit_x {index} {
    global pitch_p
    expr {$pitch_p * ($index + 0.5)}
}
set bar [expr {$y($row) + [bar_y $size(mirror_p)]}]

foreach index {0 1} net {A1 A2} {
    set x [unit_x $index]
    transistor pmos $x $y($row) $size(source_p)
    body_strap $x $y($row) $size(source_p)
    taps $row $x $size(source_p) [split $size(source_p) VDD $net]
}
hbar m2 [unit_x 0] [unit_x 1] $bar 0.2
gate VBP [expr {$pitch_p}] $bar [expr {$bar + 0.6}]

foreach index {2 11} {
    set x [unit_x $index]
    transistor pmos $x $y($row) $size(mirror_p) 0
    dummy_tie $x $y($row) $size(mirror_p)
    taps $row $x $size(mirror_p) [split $size(mirror_p) VDD VDD]
}
foreach index {3 4 5 6 7 8 9 10} side $pattern {
    set x [unit_x $index]
    transistor pmos $x $y($row) $size(mirror_p)
    body_strap $x $y($row) $size(mirror_p)
    taps $row $x $size(mirror_p) [split $size(mirror_p) VDD [expr {$side eq "A" ? "PA" : "PB"}]]
}
hbar m2 [unit_x 3] [unit_x 10] $bar 0.2
gate DP [expr {$pitch_p * 7}] $bar [expr {$bar + 1.2}]
finish_row $row

# ============================================================================
# P cascode row: dummy, 8 cascode units, dummy
# ============================================================================

set row cascode_p
set bar [expr {$y($row) - [bar_y $size(mirror_p)]}]
foreach index {2 11} {
    set x [unit_x $index]
    transistor pmos $x $y($row) $size(mirror_p) 0
    dummy_tie $x $y($row) $size(mirror_p)
    body_strap $x $y($row) $size(mirror_p)
    taps $row $x $size(mirror_p) [split $size(mirror_p) VDD VDD]
}
foreach index {3 4 5 6 7 8 9 10} side $pattern {
    set x [unit_x $index]
    transistor pmos $x $y($row) $size(mirror_p)
    if {$side eq "A"} {
        taps $row $x $size(mirror_p) [split $size(mirror_p) PA DP]
    } else {
        taps $row $x $size(mirror_p) [split $size(mirror_p) PB Z]
    }
}
hbar m2 [unit_x 3] [unit_x 10] $bar 0.2
gate VBPC [expr {$pitch_p * 7}] $bar [expr {$bar - 0.6}]
finish_row $row

tie 2.0 66.0 -18.565

# ============================================================================
# X follower PMOS: MP1 halves around MP4, each in its own source-tied n-well
# ============================================================================

set row follower_px
set bar [expr {$y($row) + [bar_y $size(shift_p)]}]
set half_shift [expr {[ring_x $size(shift_p)] + 0.77}]
set half_output [expr {[ring_x $size(output_px)] + 0.77}]
set x_mp1a [expr {2.0 + $half_shift}]
set x_mp4  [expr {$x_mp1a + $half_shift + 2.0 + $half_output}]
set x_mp1b [expr {$x_mp4 + $half_output + 2.0 + $half_shift}]

foreach x [list $x_mp1a $x_mp1b] {
    transistor pmos $x $y($row) $size(shift_p)
    body_strap $x $y($row) $size(shift_p)
    own_well A1 $size(shift_p)
    taps $row $x $size(shift_p) [split $size(shift_p) A1 VSS]
    gate Y [column $x $size(shift_p) 2] $bar [expr {$bar + 0.6}]
}
transistor pmos $x_mp4 $y($row) $size(output_px)
body_strap $x_mp4 $y($row) $size(output_px)
own_well X $size(output_px)
taps $row $x_mp4 $size(output_px) [split $size(output_px) X DN]
gate B1 [column $x_mp4 $size(output_px) 7] $bar [expr {$bar + 1.2}]
finish_row $row

tie 2.0 50.0 -31.9

# ============================================================================
# W follower PMOS: MP5 and MP8 halves, crossed over two rows
# ============================================================================

set half_output [expr {[ring_x $size(output_pw)] + 0.77}]
set x_left  [expr {2.0 + $half_shift}]
set x_right [expr {$x_left + $half_shift + 2.0 + $half_output}]
set x_mid   [expr {(2.0 + $x_right + $half_output) / 2.0}]

set row follower_pz
set bar [expr {$y($row) + [bar_y $size(shift_p)]}]
transistor pmos $x_left $y($row) $size(shift_p)
body_strap $x_left $y($row) $size(shift_p)
own_well A2 $size(shift_p)
taps $row $x_left $size(shift_p) [split $size(shift_p) A2 VSS]
gate Z [column $x_left $size(shift_p) 2] $bar [expr {$bar + 0.6}]
transistor pmos $x_right $y($row) $size(output_pw)
body_strap $x_right $y($row) $size(output_pw)
own_well W $size(output_pw)
taps $row $x_right $size(output_pw) [split $size(output_pw) W VSS]
gate B2 [column $x_right $size(output_pw) 12] $bar [expr {$bar + 1.2}]
finish_row $row

set row follower_pw
set bar [expr {$y($row) - [bar_y $size(shift_p)]}]
set x [expr {2 * $x_mid - $x_right}]
transistor pmos $x $y($row) $size(output_pw)
body_strap $x $y($row) $size(output_pw)
own_well W $size(output_pw)
taps $row $x $size(output_pw) [split $size(output_pw) W VSS]
gate B2 [column $x $size(output_pw) 12] $bar [expr {$bar - 1.2}]
set x [expr {2 * $x_mid - $x_left}]
transistor pmos $x $y($row) $size(shift_p)
body_strap $x $y($row) $size(shift_p)
own_well A2 $size(shift_p)
taps $row $x $size(shift_p) [split $size(shift_p) A2 VSS]
gate Z [column $x $size(shift_p) 2] $bar [expr {$bar - 0.6}]
finish_row $row

tie 2.0 50.0 -58.26

# ============================================================================
# Follower NMOS in isolated p-wells, each tied to its own source
# ============================================================================
# Rings stand 0.8 um apart. Abutted rings would merge into an n-well wide
# enough for the kit's deck to grow an NBulay under it, against NBL.b.

proc isolated {row x size source drain} {
    global y
    set half_x [expr {[ring_x $size] + 1.7}]
    set half_y [expr {[ring_y $size] + 1.7}]
    transistor nmos $x $y($row) $size
    body_strap $x $y($row) $size
    taps $row $x $size [split $size $source $drain]
    isolation [expr {$x - $half_x}] [expr {$y($row) - $half_y}] \
        [expr {$x + $half_x}] [expr {$y($row) + $half_y}]
    lappend ::wells [list $source [expr {2 * $half_x + 1.61}] [expr {2 * $half_y + 1.61}] $x $y($row)]
    foreach side {-1 1} {
        set ring [expr {$x + $side * ($half_x + 0.03)}]
        ring_tap $ring [expr {$y($row) + [dict get [set ::track($row)] VDD]}]
        lappend ::tapped($row,VDD) $ring
    }
}

# the well list, source net, outer width and length and centre, for the
# junctions that Magic does not extract
set wells {}

proc outer {size} { expr {[ring_x $size] + 1.7 + 0.805 + 0.4} }

set row follower_nx
set bar [expr {$y($row) + [bar_y $size(shift_n)]}]
set x [expr {10.0 + [outer $size(shift_n)]}]
isolated $row $x $size(shift_n) B1 VDD
gate Y [column $x $size(shift_n) 1] $bar [expr {$bar + 0.6}]
set x [expr {$x + [outer $size(shift_n)] + [outer $size(output_nx)]}]
isolated $row $x $size(output_nx) X DP
gate A1 [column $x $size(output_nx) 3] $bar [expr {$bar + 1.2}]
set x [expr {$x + [outer $size(output_nx)] + [outer $size(shift_n)]}]
isolated $row $x $size(shift_n) B1 VDD
gate Y [column $x $size(shift_n) 1] $bar [expr {$bar + 0.6}]
finish_row $row

set row follower_nw
set bar [expr {$y($row) - [bar_y $size(shift_n)]}]
set x [expr {2.0 + [outer $size(shift_n)]}]
isolated $row $x $size(shift_n) B2 VDD
gate Z [column $x $size(shift_n) 1] $bar [expr {$bar - 0.6}]
set x [expr {$x + [outer $size(shift_n)] + [outer $size(output_nw)]}]
isolated $row $x $size(output_nw) W VDD
gate A2 [column $x $size(output_nw) 10] $bar [expr {$bar - 1.2}]
set x [expr {$x + [outer $size(output_nw)] + [outer $size(shift_n)]}]
isolated $row $x $size(shift_n) B2 VDD
gate Z [column $x $size(shift_n) 1] $bar [expr {$bar - 0.6}]
finish_row $row

# ============================================================================
# N cascode and mirror rows: MN2S, MN6S, dummy, 8 units, dummy
# ============================================================================

set sink_pitch [expr {2 * [ring_x $size(sink_n)]}]
set unit_pitch [expr {2 * [ring_x $size(mirror_n)]}]
proc unit_n {index} {
    global sink_pitch unit_pitch
    expr {2.0 + 2 * $sink_pitch + $unit_pitch * ($index + 0.5)}
}

set row cascode_n
set bar [expr {$y($row) + [bar_y $size(mirror_n)]}]
foreach index {0 9} {
    set x [unit_n $index]
    transistor nmos $x $y($row) $size(mirror_n) 0
    dummy_tie $x $y($row) $size(mirror_n)
    body_strap $x $y($row) $size(mirror_n)
    taps $row $x $size(mirror_n) [split $size(mirror_n) VSS VSS]
}
foreach index {1 2 3 4 5 6 7 8} side $pattern {
    set x [unit_n $index]
    transistor nmos $x $y($row) $size(mirror_n)
    if {$side eq "A"} {
        taps $row $x $size(mirror_n) [split $size(mirror_n) NA DN]
    } else {
        taps $row $x $size(mirror_n) [split $size(mirror_n) NB Z]
    }
}
hbar m2 [unit_n 1] [unit_n 8] $bar 0.2
gate VBNC [expr {[unit_n 4] + $unit_pitch / 2.0}] $bar [expr {$bar + 0.6}]
finish_row $row

set row mirror_n
set bar [expr {$y($row) - [bar_y $size(mirror_n)]}]
foreach index {0 1} net {B1 B2} {
    set x [expr {2.0 + $sink_pitch * ($index + 0.5)}]
    transistor nmos $x $y($row) $size(sink_n)
    body_strap $x $y($row) $size(sink_n)
    taps $row $x $size(sink_n) [split $size(sink_n) VSS $net]
}
hbar m2 [expr {2.0 + $sink_pitch * 0.5}] [expr {2.0 + $sink_pitch * 1.5}] $bar 0.2
gate VBN [expr {2.0 + $sink_pitch}] $bar [expr {$bar - 1.2}]
foreach index {0 9} {
    set x [unit_n $index]
    transistor nmos $x $y($row) $size(mirror_n) 0
    dummy_tie $x $y($row) $size(mirror_n)
    body_strap $x $y($row) $size(mirror_n)
    taps $row $x $size(mirror_n) [split $size(mirror_n) VSS VSS]
}
foreach index {1 2 3 4 5 6 7 8} side $pattern {
    set x [unit_n $index]
    transistor nmos $x $y($row) $size(mirror_n)
    body_strap $x $y($row) $size(mirror_n)
    taps $row $x $size(mirror_n) [split $size(mirror_n) VSS [expr {$side eq "A" ? "NA" : "NB"}]]
}
hbar m2 [unit_n 1] [unit_n 8] $bar 0.2
gate DN [expr {[unit_n 4] + $unit_pitch / 2.0}] $bar [expr {$bar - 0.6}]
finish_row $row

# ============================================================================
# Ports
# ============================================================================
# The units' cells are flattened into cfoa, so that the GDS holds one cell.

select top cell
flatten cfoa
load cfoa
select top cell
erase labels

set index 1
foreach name {Y X Z W VBN VBP VBNC VBPC VDD VSS} {
    box $trunk($name) $spine_top $trunk($name) $spine_top
    label $name c m3
    select area label
    port make $index
    incr index
}
