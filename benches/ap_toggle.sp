ap_toggle: notch and all-pass changeover while the filter runs
* ----------------------------------------------------------------------------
* ap_toggle.sp    AP_L toggled under a 100 kHz, 0.6 Vpp input
* ----------------------------------------------------------------------------
* Three copies of copquad share the supplies, VMID and the input. Copy N stays
* in the notch mode and copy A in the all-pass mode. Copy T changes mode
* eight times, 1.25 us apart from t_first, into the all-pass mode first, so
* that the edges fall at eight phases of the input 45 degrees apart, four
* each way, and the kick is read with LP near its peaks as well as near
* VMID. Between the edges copy T's NOTCH must meet copy A's or copy N's, and
* its LP must follow copy N's throughout. Every copy is enabled and released
* from the start. VDD ramps up over the first microsecond, because ngspice
* finds no operating point of three running copies at every corner.

.include spice/copquad.spice
.param t_first = 5u
.param t_step  = 1.25u

VDD    vdd       0      pwl(0 0 1u {vdd})
VDDL   vddl      0      {vddl}
VREF   vmid_src  0      {vdd/2}
RREF   vmid_src  vmid   50
CREF   vmid      0      100p
VIN    vin_src   0      sin({vdd/2} 0.3 100k 0 0 0)
RIN    vin_src   vin    50
VEN    en_src    0      {vddl}
REN    en_src    en_l   1k
RHLD   0         hold_l 1k
.include benches/trim_code.spice

* copy N, notch mode
RAPN   0         ap_n   1k
XDUTN  vin vmid lp_n bp_n hp_n notch_n en_l hold_l ap_n trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_n vdd vddl 0 copquad
CLPN   lp_n      0      1p

* copy A, all-pass mode
RAPA   vddl      ap_a   1k
XDUTA  vin vmid lp_a bp_a hp_a notch_a en_l hold_l ap_a trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_a vdd vddl 0 copquad
CLPA   lp_a      0      1p

* copy T, toggled with 1 ns edges of the 1.2 V logic
VAPT   ap_src    0      pwl(0 0 {t_first} 0 {t_first + 1n} {vddl}
+                            {t_first + 1*t_step} {vddl} {t_first + 1*t_step + 1n} 0
+                            {t_first + 2*t_step} 0      {t_first + 2*t_step + 1n} {vddl}
+                            {t_first + 3*t_step} {vddl} {t_first + 3*t_step + 1n} 0
+                            {t_first + 4*t_step} 0      {t_first + 4*t_step + 1n} {vddl}
+                            {t_first + 5*t_step} {vddl} {t_first + 5*t_step + 1n} 0
+                            {t_first + 6*t_step} 0      {t_first + 6*t_step + 1n} {vddl}
+                            {t_first + 7*t_step} {vddl} {t_first + 7*t_step + 1n} 0)
RAPT   ap_src    ap_t   1k
XDUTT  vin vmid lp_t bp_t hp_t notch_t en_l hold_l ap_t trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_t vdd vddl 0 copquad
CLPT   lp_t      0      1p

.option num_threads=1 method=gear reltol=1e-4
.save v(notch_n) v(notch_a) v(notch_t) v(lp_n) v(lp_t) v(ap_src)

.tran 5n {t_first + 8*t_step} 0 5n
.control
run
wrdata ap_toggle.dat v(notch_t) v(notch_n) v(notch_a) v(lp_t) v(lp_n) v(ap_src)
.endc
.end
