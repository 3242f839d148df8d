model_wake: wake-up of the whole circuit on the model's sequence
* ----------------------------------------------------------------------------
* model_wake.sp    EN_L and HOLD_L at the sequencer's edges, no co-simulation
* ----------------------------------------------------------------------------
* The model bench runs the sequencer with the model first and sets en_time,
* en_l_time and release_time here from its edges, so that this run sees the
* sequence of the wake testbench without the 25 MHz clock in the transient.
* The bench compares the settling from each one's own HOLD_L edge, and RDY_L
* from each one's own EN_L edge. VIN sits 0.3 V above VMID. The second
* vector of wake.dat rises as HOLD_L falls.
*
* VMID is held by an ideal source here, as the model takes it. The model
* draws no current from VMID, while the cell's return currents move VMID by
* about 3 mV behind the harness's 50 ohm as LP settles, which raises the LP
* ringing by 5 % and at ff_hot lifts its second peak across the 3 mV band.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 method=gear reltol=1e-4
.param vdd_ramp = 1
.csparam tstop = {en_time + 4.5u}
.csparam vhalf = {vddl/2}

VIN   vin_src  0     {vdd/2 + 0.3}
VMID  vmid     0     {vdd/2}
VEN   en_src   0     pwl(0 0 {en_l_time} 0 {en_l_time + 1n} {vddl})
VHLD  hold_src 0     pwl(0 {vddl} {release_time} {vddl} {release_time + 1n} 0)

.save v(lp) v(vmid) v(rdy_l) v(en_l) v(hold_l) v(vddl)
.control
tran 1n $&tstop 0 5n
meas tran t_en_l when v(en_l)=$&vhalf rise=1
meas tran t_rdy_l when v(rdy_l)=$&vhalf rise=1
wrdata wake.dat v(lp,vmid) v(vddl,hold_l)
.endc
.end
