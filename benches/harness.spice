* ----------------------------------------------------------------------------
* harness.spice    Supplies, reference and loads around copquad
* ----------------------------------------------------------------------------
* The deck places XDUT and its own VIN source into vin_src. EN_L and HOLD_L
* come from the deck too, through en_src and hold_src. vdd_ramp = 1 starts
* VDD at zero and ramps it over 1 us, after vdd_delay, and vddl_off = 1 leaves
* VDDL at zero. A non-zero vddl_rise starts VDDL at zero and ramps it up
* over 100 ns from then on. VDDL falls to zero over 100 ns from vddl_drop on,
* which lies beyond every run unless a deck sets it. AP_L is high for ap = 1
* (all-pass mode) and changes state at ap_at, also beyond every run unless a
* deck sets it.

.param vdd_ramp = 0 vddl_off = 0 vdd_delay = 0 vddl_rise = 0 vddl_drop = 1
.param ap = 0 ap_at = 1
.param vddl_on = {vddl*(1-vddl_off)}
.param vddl_start = {vddl_rise > 0 ? 0 : vddl_on}
VDD    vdd       0         pwl(0 {vdd*(1-vdd_ramp)} {vdd_delay + 1p} {vdd*(1-vdd_ramp)} {vdd_delay + 1u} {vdd})
VDDL   vddl      0         pwl(0 {vddl_start} {vddl_rise + 1p} {vddl_start} {vddl_rise + 100n} {vddl_on}
+                              {vddl_drop} {vddl_on} {vddl_drop + 100n} 0)
VREF   vmid_src  0         {vdd/2}
RREF   vmid_src  vmid      50
CREF   vmid      0         100p
RIN    vin_src   vin       50
REN    en_src    en_l      1k
RHOLD  hold_src  hold_l    1k
VAPSEL ap_select 0         pwl(0 {ap} {ap_at} {ap} {ap_at + 1n} {1 - ap})
BAP    ap_src    0         v = v(ap_select)*v(vddl)
RAP    ap_src    ap_l      1k
CLOAD  lp        0         1p
CRDY   rdy_l     0         5f

.include benches/trim_code.spice
