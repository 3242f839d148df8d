model_passives: kit rppd, cap_cmim, trim arrays, wake switch and mode gates of the biquad at the corner
* ----------------------------------------------------------------------------
* model_passives.sp    Resistor, capacitor and switch values for the model
* ----------------------------------------------------------------------------
* One of each resistor length of copquad, each with its far end grounded so
* that its admittance at 1 MHz gives the capacitance of one end. Six copies
* of trim_array at codes 0, 1, 2, 4, 8 and 16 give the capacitance at each Z
* node at code 0 and the step of each segment, off segments with their plates
* and switches included. Every segment is a branch of its own from Z, so any
* code is the sum. A wake switch, turned on, sits at VMID as it holds an
* integrator. Two copies of mode_gates, one in each mode, give each gate's
* Ron into X4 and, with a gate of the same size, the dummies behind it. The
* second resistor of each pair floats, so that the dummy carries only the
* driven one's current.
.include spice/copquad.spice
.option num_threads=1

VR   r_node   0  dc 1 ac 1
XR   r_node   0  0  rppd w=2u l={copquad_r_len} b=0
VQ   q_node   0  dc 1 ac 1
XQ   q_node   0  0  rppd w=2u l={copquad_rq_len} b=0
VI   i_node   0  dc 1 ac 1
XI   i_node   0  0  rppd w=2u l={copquad_ri_len} b=0
V3   r3_node  0  dc 1 ac 1
X3   r3_node  0  0  rppd w=2u l={copquad_r3_len} b=0
V6   r6_node  0  dc 1 ac 1
X6   r6_node  0  0  rppd w=2u l={copquad_r6_len} b=0
V7   r7_node  0  dc 1 ac 1
X7   r7_node  0  0  rppd w=2u l={copquad_r7_len} b=0
V8   r8_node  0  dc 1 ac 1
X8   r8_node  0  0  rppd w=2u l={copquad_r8_len} b=0
VZ1  z1_node  0  dc 1 ac 1
XZ1  z1_node  0  0  rppd w=2u l={copquad_rz1_len} b=0
VZ2  z2_node  0  dc 1 ac 1
XZ2  z2_node  0  0  rppd w=2u l={copquad_rz2_len} b=0

* lead capacitors across r4 and r8
VC4  c4_node  0  dc 0 ac 1
XC4  c4_node  0  cap_cmim w={copquad_c4_side} l={copquad_c4_side}
VC8  c8_node  0  dc 0 ac 1
XC8  c8_node  0  cap_cmim w={copquad_c8_side} l={copquad_c8_side}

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

* mode gates, notch mode: r4 into X4, r7 into its dummy
VN4  n4   vmid  dc 0 ac 1
VN7  n7   vmid  dc 0 ac 1
VNX  nx   vmid  dc 0 ac 0
XMGN n4   n5   n7   n8   nx   vmid  0    vdd  0  mode_gates

* mode gates, all-pass mode: r7 and r8 into X4, r4 into its dummy
VP4  p4   vmid  dc 0 ac 1
VP7  p7   vmid  dc 0 ac 1
VP8  p8   vmid  dc 0 ac 1
VPX  px   vmid  dc 0 ac 0
XMGA p4   p5   p7   p8   px   vmid  vdd  vdd  0  mode_gates

.control
op
let model_r_kohm  = -1e-3/i(vr)
let model_rq_kohm = -1e-3/i(vq)
let model_ri_kohm = -1e-3/i(vi)
let model_r3_kohm = -1e-3/i(v3)
let model_r6_kohm = -1e-3/i(v6)
let model_r7_kohm = -1e-3/i(v7)
let model_r8_kohm = -1e-3/i(v8)
let model_rz1_kohm = -1e-3/i(vz1)
let model_rz2_kohm = -1e-3/i(vz2)
print model_r_kohm model_rq_kohm model_ri_kohm
print model_r3_kohm model_r6_kohm model_r7_kohm model_r8_kohm model_rz1_kohm model_rz2_kohm
ac lin 1 1meg 1meg
let per_pf = -1e12/(2*pi*1e6)
let model_r_end_ff = 1e3*per_pf*imag(i(vr))
let model_rq_end_ff = 1e3*per_pf*imag(i(vq))
let model_ri_end_ff = 1e3*per_pf*imag(i(vi))
let model_hold_kohm = -1e-3/real(i(vs))
let model_r3_end_ff = 1e3*per_pf*imag(i(v3))
let model_r6_end_ff = 1e3*per_pf*imag(i(v6))
let model_r7_end_ff = 1e3*per_pf*imag(i(v7))
let model_r8_end_ff = 1e3*per_pf*imag(i(v8))
let model_c4_pf = per_pf*imag(i(vc4))
let model_c8_pf = per_pf*imag(i(vc8))
print model_r_end_ff model_rq_end_ff model_ri_end_ff model_hold_kohm
print model_r3_end_ff model_r6_end_ff model_r7_end_ff model_r8_end_ff model_c4_pf model_c8_pf

* mode gates, series resistance at 1 MHz
let model_ron_r_kohm = 1e-3*real(-1/i(vn4))
let model_ron_7_kohm = 1e-3*real(-1/i(vp7))
let model_ron_8_kohm = 1e-3*real(-1/i(vp8))
let model_dummy_4_kohm = 1e-3*real(-1/i(vp4)) - model_ron_r_kohm
let model_dummy_7_kohm = 1e-3*real(-1/i(vn7)) - model_ron_7_kohm
print model_ron_r_kohm model_ron_7_kohm model_ron_8_kohm model_dummy_4_kohm model_dummy_7_kohm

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
