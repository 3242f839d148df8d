trim_step: fo step across the major carry of the trim code
* ----------------------------------------------------------------------------
* trim_step.sp    LP response at codes 15 and 16
* ----------------------------------------------------------------------------
* Code 16 swaps the four lower segments for the MSB, where a mismatch of the
* binary weights shows first. scripts/trim_step.py takes fo from each sweep.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 reltol=1e-4

VIN  vin_src  0  dc {vdd/2} ac 1
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

.control
alterparam trim = 15
reset
ac dec 40 1k 10Meg
wrdata ac_code15.dat v(lp,vmid) v(vin,vmid)
alterparam trim = 16
reset
ac dec 40 1k 10Meg
wrdata ac_code16.dat v(lp,vmid) v(vin,vmid)
.endc
.end
