mode_gates: Ron of the changeover gates in use, against their resistors
* ----------------------------------------------------------------------------
* mode_gates.sp    Gate Ron at VMID over r4, r5, r7 and r8
* ----------------------------------------------------------------------------
* Copy N is in the notch mode and copy A in the all-pass mode. X4 is held at
* VMID and 10 uA flows into each resistor end whose gate leads to X4, so the
* end's rise over VMID is the gate's Ron. Each resistor is read on its own
* rppd of copquad's length.
.include spice/copquad.spice
.option num_threads=1 reltol=1e-4

VDD   vdd    0     {vdd}
VMID  vmid   0     {vdd/2}
VX4N  x4n    vmid  0
VX4A  x4a    vmid  0

* notch mode, r4 and r5 in use
XMGN  r4n r5n r7n r8n x4n vmid 0 vdd 0 mode_gates
I4    0   r4n   10u
I5    0   r5n   10u
R7N   r7n vmid  1g
R8N   r8n vmid  1g

* all-pass mode, r7 and r8 in use
XMGA  r4a r5a r7a r8a x4a vmid vdd vdd 0 mode_gates
I7    0   r7a   10u
I8    0   r8a   10u
R4A   r4a vmid  1g
R5A   r5a vmid  1g

* the resistors, 1 V across each through an ammeter
VR    rtop  vmid  1
V45   rtop  s45   0
XR45  s45   vmid  0  rppd w=2u l={copquad_r_len} b=0
V7    rtop  s7    0
XR7   s7    vmid  0  rppd w=2u l={copquad_r7_len} b=0
V8    rtop  s8    0
XR8   s8    vmid  0  rppd w=2u l={copquad_r8_len} b=0

.control
op
let ron4_pct = 100*(v(r4n)-v(vmid))/10u*i(v45)
let ron5_pct = 100*(v(r5n)-v(vmid))/10u*i(v45)
let ron7_pct = 100*(v(r7a)-v(vmid))/10u*i(v7)
let ron8_pct = 100*(v(r8a)-v(vmid))/10u*i(v8)
let gate_ron_pct = max(max(ron4_pct, ron5_pct), max(ron7_pct, ron8_pct))
print ron4_pct ron5_pct ron7_pct ron8_pct gate_ron_pct
.endc
.end
