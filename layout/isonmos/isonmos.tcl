# ----------------------------------------------------------------------------
# isonmos.tcl    sg13_hv_nmos in a source-tied isolated p-well
# ----------------------------------------------------------------------------
# Source in Magic with the kit's ihp-sg13g2.magicrc; it draws cell isonmos in
# microns and leaves saving to the caller.

load isonmos
select top cell
erase *
units microns
snap internal

# ============================================================================
# Transistor, guard ring as its bulk tap
# ============================================================================
# The kit's generator is called in this cell, not as a gencell, so the device
# stays flat and gets no generated cell name.

box 0 0 0 0
sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] {
    w 4 l 1 nf 1 guard 1 doports 0
}]

# The generator sets the device's own boundary on the cell; drop it so the
# cell boundary is the whole drawing.
property FIXED_BBOX ""

# source strap to the right side of the guard ring
box 0.84 -0.40 1.12 0.40
paint m1

# ============================================================================
# Isolation: NBulay under an n-well ring
# ============================================================================

box -3.20 -4.60 3.20 4.60
sg13g2::hvdeep_nwell_draw

# The generator leaves the top and bottom ring taps 0.31 um wide, and the
# ThickGateOx grown from them comes out at 0.85 um on top (TGO.f). Both taps
# are widened inwards by 0.06 um, and the ring with them to keep NW.e1.
foreach {tap well} {4.415 3.795 -4.475 -3.855} {
    box -3.075 $tap 3.075 [expr {$tap + 0.06}]
    paint hvnsd
    box -2.455 $well 2.455 [expr {$well + 0.06}]
    paint nwell
}

# ============================================================================
# Substrate tap
# ============================================================================

box 5.00 -3.00 5.16 3.00
sg13g2::hvsubconn_draw

# ============================================================================
# Ports
# ============================================================================

select top cell
erase labels

set index 1
foreach {name x y} {
    D    -0.69   0.00
    G     0.00   2.22
    S     0.69   0.00
    VDD  -3.23   0.00
    VSS   5.08   0.00
} {
    box $x $y $x $y
    label $name c m1
    select area label
    port make $index
    incr index
}
