# CFOA schematic drawn with wires

## 1. Design

The CFOA is drawn in xschem/cfoa.sch with the kit's sg13_hv_nmos and sg13_hv_pmos symbols joined by wires, VDD along the top and VSS along the bottom. The signal flows from Y on the left to W on the right. The Y-X follower (MP1S, MP1, MN2, MN2S) is on the left, the X stage (MN3, MP4) in the middle with the P cascode mirror (MPM1, MPC1, MPM2, MPC2) above it and the N cascode mirror (MNM1, MNC1, MNM2, MNC2) below it, and the Z node leads to the Z-W follower (MP5S, MP5, MN6, MN6S, MN7, MP8) on the right. Every follower body is wired to its own source, and each device carries its size and the reason for it. The internal nets keep their names (A1, B1, DP, DN, PA, PB, NA, NB, A2, B2), because the wire loads and the layout refer to them.

The schematic replaces a grid of devices that a script typed out with a label on every pin (Copquad design review record, section 3, finding 19). The script is retired and the drawing is the source. Instance names, ports, device parameters and connections are unchanged.

The symbol xschem/cfoa.sym has the pins listed below, in the order of the subcircuit.

| Pin  | Direction | Side   |
|------|-----------|--------|
| Y    | input     | left   |
| X    | inout     | left   |
| Z    | inout     | right  |
| W    | output    | right  |
| VBN  | input     | bottom |
| VBP  | input     | top    |
| VBNC | input     | bottom |
| VBPC | input     | top    |
| VDD  | inout     | top    |
| VSS  | inout     | bottom |

doc/plots/cfoa_schematic.png is written by `make plots` (scripts/schematic_png.py: xschem's SVG, its layer styles written inline for ImageMagick's own renderer, then convert at 200 dpi and 64 colours).

## 2. Match against the typed-out schematic

The old netlist was taken from the typed-out schematic of commit 0c3b10b and the new one from the drawn schematic, each netlisted by xschem 3.4.7 as the Makefile does, and the two were compared by Netgen 1.5.321 with the kit's setup.

    mkdir -p build/lvs/old build/lvs/new
    git show 0c3b10b:xschem/cfoa.sch > build/lvs/old/cfoa.sch
    cp xschem/cfoa.sch xschem/cfoa.sym build/lvs/new/
    # in build/lvs/old and in build/lvs/new
    xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
        --tcl 'set top_is_subckt 1; set undo_type memory' -o . cfoa.sch
    # in build/lvs
    netgen -batch lvs "old/cfoa.spice cfoa" "new/cfoa.spice cfoa" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl netgen.out

The results are listed in the table.

| Run | Result |
|-----|--------|
| old against new | Circuits match uniquely: 10 sg13_hv_pmos, 10 sg13_hv_nmos and 20 nets on each side, equivalent pin lists, no property errors. |
| diff of the two netlists | The subcircuit line and all 20 device lines are identical, w, l, ng, as, ad, ps and pd included. Only the sch_path comment differs. |
| old against a copy with MPM2 at w = 90u | Match with a property error on MPM2's w (10.5 % against a 1 % cutoff). |
| old against a copy with MN3's gate on B1 | Netlists do not match. |

xschem writes the devices as subcircuit calls, so Netgen reads them as placeholder cells. The kit's setup still applies its source-drain swap and property rules to them, as the two altered copies show.
