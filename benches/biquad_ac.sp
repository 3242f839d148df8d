biquad_ac: small-signal response of the whole biquad
* ----------------------------------------------------------------------------
* biquad_ac.sp    LP, BP, HP and notch response, enabled and released
* ----------------------------------------------------------------------------
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad

.option num_threads=1 reltol=1e-4

VIN  vin_src  0  dc {vdd/2} ac 1
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

.control
op
let lp_offset_mv = 1000*(v(lp)-v(vmid))
let supply_ua = -1e6*i(vdd)
print lp_offset_mv supply_ua
ac dec 40 1k 100Meg
wrdata ac.dat v(lp,vmid) v(bp,vmid) v(hp,vmid) v(notch,vmid) v(vin,vmid)
.endc
.end
