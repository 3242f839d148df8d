model_passives: kit rppd, trim arrays and wake switch of the biquad at the corner
* ----------------------------------------------------------------------------
* model_passives.sp    Resistor, capacitor and switch values for the model
* ----------------------------------------------------------------------------
* One of each resistor length of copquad, each with its far end grounded so
* that its admittance at 1 MHz gives the capacitance of one end. Six copies
* of trim_array at codes 0, 1, 2, 4, 8 and 16 give the capacitance at each Z
* node at code 0 and the step of each segment, off segments with their plates
* and switches included. Every segment is a branch of its own from Z, so any
* code is the sum. A wake switch, turned on, sits at VMID as it holds an
* integrator.
.include spice/copquad.spice
.option num_threads=1

VR   r_node   0  dc 1 ac 1
XR   r_node   0  0  rppd w=2u l={copquad_r_len} b=0
VQ   q_node   0  dc 1 ac 1
XQ   q_node   0  0  rppd w=2u l={copquad_rq_len} b=0
VI   i_node   0  dc 1 ac 1
XI   i_node   0  0  rppd w=2u l={copquad_ri_len} b=0

VDD  vdd      0  {vdd}
VM   vmid     0  {vdd/2}

* trim arrays, ZA and ZB driven about VMID
VA0  a0   vmid  dc 0 ac 1
VB0  b0   vmid  dc 0 ac 1
XT0  a0   b0   vmid  0   0   0   0   0    vdd vdd vdd vdd vdd  0  trim_array
VA1  a1   vmid  dc 0 ac 1
VB1  b1   vmid  dc 0 ac 1
XT1  a1   b1   vmid  0   0   0   0   vdd  vdd vdd vdd vdd 0    0  trim_array
VA2  a2   vmid  dc 0 ac 1
VB2  b2   vmid  dc 0 ac 1
XT2  a2   b2   vmid  0   0   0   vdd 0    vdd vdd vdd 0   vdd  0  trim_array
VA4  a4   vmid  dc 0 ac 1
VB4  b4   vmid  dc 0 ac 1
XT4  a4   b4   vmid  0   0   vdd 0   0    vdd vdd 0   vdd vdd  0  trim_array
VA8  a8   vmid  dc 0 ac 1
VB8  b8   vmid  dc 0 ac 1
XT8  a8   b8   vmid  0   vdd 0   0   0    vdd 0   vdd vdd vdd  0  trim_array
VA16 a16  vmid  dc 0 ac 1
VB16 b16  vmid  dc 0 ac 1
XT16 a16  b16  vmid  vdd 0   0   0   0    0   vdd vdd vdd vdd  0  trim_array

VS   s_node   vmid  dc 0 ac 1
XSW  s_node   vmid  vdd 0 vdd 0 wake_switch

.control
op
let model_r_kohm  = -1e-3/i(vr)
let model_rq_kohm = -1e-3/i(vq)
let model_ri_kohm = -1e-3/i(vi)
print model_r_kohm model_rq_kohm model_ri_kohm
ac lin 1 1meg 1meg
let per_pf = -1e12/(2*pi*1e6)
let model_r_end_ff = 1e3*per_pf*imag(i(vr))
let model_rq_end_ff = 1e3*per_pf*imag(i(vq))
let model_ri_end_ff = 1e3*per_pf*imag(i(vi))
let model_hold_kohm = -1e-3/real(i(vs))
print model_r_end_ff model_rq_end_ff model_ri_end_ff model_hold_kohm

* C1 array at ZA, C2 array at ZB
let model_ca_code0_pf = per_pf*imag(i(va0))
let model_ca_bit0_pf = per_pf*imag(i(va1)) - model_ca_code0_pf
let model_ca_bit1_pf = per_pf*imag(i(va2)) - model_ca_code0_pf
let model_ca_bit2_pf = per_pf*imag(i(va4)) - model_ca_code0_pf
let model_ca_bit3_pf = per_pf*imag(i(va8)) - model_ca_code0_pf
let model_ca_bit4_pf = per_pf*imag(i(va16)) - model_ca_code0_pf
let model_cb_code0_pf = per_pf*imag(i(vb0))
let model_cb_bit0_pf = per_pf*imag(i(vb1)) - model_cb_code0_pf
let model_cb_bit1_pf = per_pf*imag(i(vb2)) - model_cb_code0_pf
let model_cb_bit2_pf = per_pf*imag(i(vb4)) - model_cb_code0_pf
let model_cb_bit3_pf = per_pf*imag(i(vb8)) - model_cb_code0_pf
let model_cb_bit4_pf = per_pf*imag(i(vb16)) - model_cb_code0_pf
print model_ca_code0_pf model_ca_bit0_pf model_ca_bit1_pf model_ca_bit2_pf model_ca_bit3_pf model_ca_bit4_pf
print model_cb_code0_pf model_cb_bit0_pf model_cb_bit1_pf model_cb_bit2_pf model_cb_bit3_pf model_cb_bit4_pf
.endc
.end
