power: active supply power of the whole circuit
* ----------------------------------------------------------------------------
* power.sp    Enabled and released, current averaged after settling
* ----------------------------------------------------------------------------
* Taken from a transient that ramps VDD from zero, since an operating point
* that fails falls back to a transient of its own and can leave the shifter
* latches undecided.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 reltol=1e-4 method=gear
.param vdd_ramp = 1

VIN  vin_src  0  {vdd/2}
VEN  en_src   0  pwl(0 0 1.2u 0 1.201u {vddl})
VHLD hold_src 0  0

.control
save i(vdd) i(vddl) v(vdd)
tran 2n 5u 0 5n
meas tran idd avg i(vdd) from=4u to=5u
meas tran iddl avg i(vddl) from=4u to=5u
meas tran vsup avg v(vdd) from=4u to=5u
let supply_mw = -1e3*idd*vsup
print supply_mw
.endc
.end
