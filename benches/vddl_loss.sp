vddl_loss: supply current and held state after VDDL is lost while enabled
* ----------------------------------------------------------------------------
* vddl_loss.sp    VDDL lost with the filter enabled and released
* ----------------------------------------------------------------------------
* EN_L and HOLD_L come from kit buffers on VDDL, so they fall with it, as
* they would from the sequencer. VDD ramps from zero, the filter is enabled
* and released, and VDDL falls to zero over 100 ns at 4 us.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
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

.param vdd_ramp  = 1
.param vddl_drop = 4u
.csparam tlost   = {vddl_drop + 100n}
.csparam vsupply = {vdd}

VIN   vin_src  0  {vdd/2}

* ============================================================================
* Controls from the 1.2 V domain
* ============================================================================
VENIN  en_in   0  pwl(0 0 1.2u 0 1.201u {vddl})
RENIN  en_in   en_buf_in  1k
xen    en_src  en_buf_in  vddl  0  sg13g2_buf_1
VHLD   hold_src 0  0

* ============================================================================
* Run and figures
* ============================================================================
* The supply current is averaged over the tenth microsecond after VDDL has
* reached zero, and EN is timed from the start of its fall. The run is void unless the filter drew its active current
* before the loss.
.control
save i(vdd) v(vdd) v(vddl) v(xdut.xcore.hold) v(xdut.xcore.en)
tran 5n 14.2u 0 10n

let tstop = 14.2e-6
if time[length(time)-1] < tstop - 1e-9
  echo "error: transient stopped early"
  quit 1
end

let tfrom = tlost + 9e-6
let tto   = tlost + 10e-6
let tpre  = tlost - 200e-9
let vhalf = vsupply/2
meas tran iactive avg i(vdd) from=3.5u to=$&tpre
meas tran idd     avg i(vdd) from=$&tfrom to=$&tto
meas tran vhold   find v(xdut.xcore.hold) at=$&tto
meas tran ven     find v(xdut.xcore.en) at=$&tto
meas tran vsup    find v(vdd) at=$&tto
let active_ma = -1e3*iactive
if active_ma < 0.3
  echo "error: the filter was not running before VDDL was lost"
  quit 1
end

let toff = -1
meas tran toff when v(xdut.xcore.en)=$&vhalf fall=1 td=$&tpre
if toff < 0
  echo "error: EN never fell after VDDL was lost"
  quit 1
end
let safe_us   = (toff - tlost + 100e-9)*1e6
let supply_ua = -1e6*idd
let held      = (vhold gt 0.9*vsup) * (ven lt 0.1*vsup)
print active_ma safe_us supply_ua held
.endc
.end
