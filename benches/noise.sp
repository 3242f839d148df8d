noise: LP output noise of the whole biquad
* ----------------------------------------------------------------------------
* noise.sp    .noise at LP, integrated 1 kHz to 2 MHz
* ----------------------------------------------------------------------------
* KLU breaks .noise, so this deck keeps the default sparse solver. The
* density of every noise generator is written for scripts/noise_share.py.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 reltol=1e-4

VIN  vin_src  0  dc {vdd/2} ac 1
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

.control
op
noise v(lp,vmid) vin dec 50 1k 2Meg 1
set filetype=ascii
setplot noise1
write noise_density.raw
setplot noise2
let lp_noise_uvrms = 1e6*onoise_total
print lp_noise_uvrms
.endc
.end
