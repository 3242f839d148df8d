model_passives: kit rppd and cap_cmim of the biquad at the corner
* ----------------------------------------------------------------------------
* model_passives.sp    Resistor and capacitor values for the model
* ----------------------------------------------------------------------------
* One of each resistor length of copquad and one integrating capacitor, whose
* size the model bench passes in as cap_w and cap_l.
.include spice/copquad.spice
.option num_threads=1

VR   r_node   0  dc 1
XR   r_node   0  0  rppd w=2u l={copquad_r_len} b=0
VQ   q_node   0  dc 1
XQ   q_node   0  0  rppd w=2u l={copquad_rq_len} b=0
VI   i_node   0  dc 1
XI   i_node   0  0  rppd w=2u l={copquad_ri_len} b=0
VC   c_node   0  dc 0 ac 1
XC   c_node   0  cap_cmim w={cap_w} l={cap_l}

.control
op
let model_r_kohm  = -1e-3/i(vr)
let model_rq_kohm = -1e-3/i(vq)
let model_ri_kohm = -1e-3/i(vi)
print model_r_kohm model_rq_kohm model_ri_kohm
ac lin 1 1meg 1meg
let model_c_pf = -1e12*imag(i(vc))/(2*pi*1e6)
print model_c_pf
.endc
.end
