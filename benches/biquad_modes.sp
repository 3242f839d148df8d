biquad_modes: the biquad in the notch and the all-pass mode
* ----------------------------------------------------------------------------
* biquad_modes.sp    Response in both modes, one copy each
* ----------------------------------------------------------------------------
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad

* A second copy runs in the all-pass mode. Switching one copy by alter left
* its mode latch where the previous operating point had it at ss_cold, so
* each copy's mode is set before the operating point instead.
RAPA vddl     ap_la  1k
XDUTA vin vmid lp_a bp_a hp_a ap_a en_l hold_l ap_la trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_la vdd vddl 0 copquad
CLPA lp_a     0      1p
CRDA rdy_la   0      5f
* The operating point of the two copies failed at tt and -40 C, every node
* NaN, with the configuration's 10 uV vntol, so this AC-only bench takes
* 100 uV, as the loop bench does; the figures at 27 C did not move.
.option num_threads=1 reltol=1e-4 vntol=1e-4

VIN  vin_src  0  dc {vdd/2} ac 1
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

.control
ac dec 40 1k 100Meg
wrdata ac.dat v(lp,vmid) v(bp,vmid) v(hp,vmid) v(notch,vmid) v(vin,vmid)
wrdata ac_ap.dat v(lp_a,vmid) v(bp_a,vmid) v(ap_a,vmid) v(vin,vmid)
.endc
.end
