powerdown: supply current powered down
* ----------------------------------------------------------------------------
* powerdown.sp    Leakage with EN_L low and HOLD_L high
* ----------------------------------------------------------------------------
* Taken from a transient that ramps VDD from zero. The powered-down circuit
* has no operating point that ngspice finds at every corner (ff, 3.6 V and
* -40 C fails), and a failed one can leave the shifter latches undecided.
* With vddl_off = 1 VDDL stays absent, and with vddl_rise it comes up only
* after VDD, so the shifters start from their own safe state.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad

* Leakage of the CFOAs' isolated wells, which the extracted view carries only
* as capacitance (make layout writes the subcircuit).
.include build/spice/cfoa_wells.spice
XWELLS1 vdd 0 cfoa_wells
XWELLS2 vdd 0 cfoa_wells
XWELLS3 vdd 0 cfoa_wells
XWELLS4 vdd 0 cfoa_wells
.option num_threads=1 reltol=1e-4 method=gear
.param vdd_ramp = 1

VIN  vin_src  0  {vdd/2}
VEN  en_src   0  0
VHLD hold_src vddl 0

.control
save i(vdd) v(vdd) v(xdut.xcore.hold) v(xdut.xcore.en)
tran 5n 6u 0 10n
meas tran idd avg i(vdd) from=5u to=6u
meas tran vhold find v(xdut.xcore.hold) at=6u
meas tran ven find v(xdut.xcore.en) at=6u
meas tran vsup find v(vdd) at=6u
let supply_ua = -1e6*idd
let held = (vhold gt 0.9*vsup) * (ven lt 0.1*vsup)
print supply_ua held
.endc
.end
