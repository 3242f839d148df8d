thd: LP distortion at 100 kHz, 0.6 Vpp about mid-rail
* ----------------------------------------------------------------------------
* thd.sp    100 kHz sine, 5 us settling and four coherent periods
* ----------------------------------------------------------------------------
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 reltol=1e-4 method=gear

VIN  vin_src  0  sin({vdd/2} 0.3 100k 0 0 0)
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

.control
save v(lp) v(vmid)
tran 10n 45u 0 10n
wrdata thd.dat v(lp,vmid)
.endc
.end
