trim_step: fo step across the major carry of the trim code
* ----------------------------------------------------------------------------
* trim_step.sp    LP response at codes 15 and 16
* ----------------------------------------------------------------------------
* Code 16 swaps the four lower segments for the MSB, where a mismatch of the
* binary weights shows first. scripts/trim_step.py takes fo from each sweep.
* Two more arrays, alone on the bench's VMID, give the Ron C of the MSB.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 reltol=1e-4

VIN  vin_src  0  dc {vdd/2} ac 1
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

* MSB switch: one array at code 16 against one at code 0, ZB at VMID
VZ16 z16  vmid  dc 0 ac 1
VZ0  z0   vmid  dc 0 ac 1
XA16 z16  vmid  vmid  vdd 0   0   0   0    0   vdd vdd vdd vdd  0  trim_array
XA0  z0   vmid  vmid  0   0   0   0   0    vdd vdd vdd vdd vdd  0  trim_array

.control
alterparam trim = 15
reset
ac dec 40 1k 10Meg
wrdata ac_code15.dat v(lp,vmid) v(vin,vmid)
alterparam trim = 16
reset
ac dec 40 1k 10Meg
wrdata ac_code16.dat v(lp,vmid) v(vin,vmid)

* The MSB branch is Ron in series with its 16 units, so its tau is
* Re(Z)/(-Im(Z) w) at a frequency where w Ron C is well above the noise.
ac lin 1 50Meg 50Meg
let zmsb = 1/(i(vz16) - i(vz0))
let msb_tau_ns = 1e9*real(zmsb)/(-imag(zmsb)*2*pi*50e6)
print msb_tau_ns
.endc
.end
