powerdown: supply current powered down, with and without VDDL
* ----------------------------------------------------------------------------
* powerdown.sp    Leakage with EN_L low and with VDDL absent
* ----------------------------------------------------------------------------
* The first run holds EN_L low and HOLD_L high from a settled start. The
* second keeps VDDL at zero while VDD ramps up, so that both shifters must
* find their safe state from the skew of their latches alone.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l rdy_l vdd vddl 0 copquad
.option num_threads=1 reltol=1e-4 method=gear

VIN  vin_src  0  {vdd/2}
VEN  en_src   0  0
VHLD hold_src 0  {vddl}

.control
save i(vdd) v(xdut.xcore.hold) v(vdd)
tran 5n 5u 0 10n
meas tran idd avg i(vdd) from=4u to=5u
let supply_ua = -1e6*idd
print supply_ua

alter vddl dc=0
alter vhld dc=0
alter vdd pwl=[ 0 0 1u {vdd} ]
tran 5n 6u 0 10n uic
meas tran idd0 avg i(vdd) from=5u to=6u
meas tran hold0 find v(xdut.xcore.hold) at=6u
let supply_novddl_ua = -1e6*idd0
let held_novddl = hold0 > 0.9*v(vdd)[length(v(vdd))-1]
print supply_novddl_ua held_novddl
.endc
.end
