model_passives: kit rppd and cap_cmim of the biquad at the corner
* ----------------------------------------------------------------------------
* model_passives.sp    Resistor and capacitor values for the model
* ----------------------------------------------------------------------------
* One of each resistor length of copquad and one integrating capacitor, whose
* size the model bench passes in as cap_w and cap_l. Each resistor's far end
* is grounded, so its admittance at 1 MHz gives the capacitance of one end.
* A wake switch, turned on, sits at VMID as it holds an integrator.
.include spice/copquad.spice
.option num_threads=1

VR   r_node   0  dc 1 ac 1
XR   r_node   0  0  rppd w=2u l={copquad_r_len} b=0
VQ   q_node   0  dc 1 ac 1
XQ   q_node   0  0  rppd w=2u l={copquad_rq_len} b=0
VI   i_node   0  dc 1 ac 1
XI   i_node   0  0  rppd w=2u l={copquad_ri_len} b=0
VC   c_node   0  dc 0 ac 1
XC   c_node   0  cap_cmim w={cap_w} l={cap_l}

VDD  vdd      0  {vdd}
VM   vmid     0  {vdd/2}
VS   s_node   vmid  dc 0 ac 1
XSW  s_node   vmid  vdd 0 vdd 0 wake_switch

.control
op
let model_r_kohm  = -1e-3/i(vr)
let model_rq_kohm = -1e-3/i(vq)
let model_ri_kohm = -1e-3/i(vi)
print model_r_kohm model_rq_kohm model_ri_kohm
ac lin 1 1meg 1meg
let model_c_pf = -1e12*imag(i(vc))/(2*pi*1e6)
let model_r_end_ff = -1e15*imag(i(vr))/(2*pi*1e6)
let model_rq_end_ff = -1e15*imag(i(vq))/(2*pi*1e6)
let model_ri_end_ff = -1e15*imag(i(vi))/(2*pi*1e6)
let model_hold_kohm = -1e-3/real(i(vs))
print model_c_pf model_r_end_ff model_rq_end_ff model_ri_end_ff model_hold_kohm
.endc
.end
