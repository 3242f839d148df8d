cfoa_tracking: X-Y gain spread of one drawn CFOA
* ----------------------------------------------------------------------------
* cfoa_tracking.sp    dX/dY over VMID +- 0.35 V
* ----------------------------------------------------------------------------
* The CFOA sits as A3, as in the CFOA testbench: R2 on X, Z held at VMID,
* W loaded by r2, r5 and the 1 pF sampling load. bias_gen and follower_trim
* are read from their own netlists, since this configuration lists the CFOA
* alone.
.include spice/copquad.spice
.include spice/bias_gen.spice
.include spice/follower_trim.spice
.option num_threads=1 reltol=1e-4

VDD   vdd       0  {vdd}
VREF  vmid_src  0  {vdd/2}
RREF  vmid_src  vmid  50
CREF  vmid      0  100p
VEN   en_src    0  {vdd}
REN   en_src    en 1k
XBIAS en rdy vbnr vbpr vbnc vbpc vdd 0 bias_gen
XTRIM en vmid vbnr vbpr vbn vbp vbn vbp vdd 0 follower_trim
CRDY  rdy 0 5f

VY    y_src     0  {vdd/2}
RY    y_src     y  50
XA    y x z w vbn vbp vbnc vbpc vdd 0 cfoa
XRX   x vmid 0 rppd w=2u l={copquad_ri_len} b=0
VZ    z         0  {vdd/2}
XRW2  w vmid 0 rppd w=2u l={copquad_r_len} b=0
XRW5  w vmid 0 rppd w=2u l={copquad_r_len} b=0
CW    w         0  1p

.control
op
let ylo = v(vmid) - 0.35
let yhi = v(vmid) + 0.35
set ylo = "$&ylo"
set yhi = "$&yhi"
dc vy $ylo $yhi 0.01
let gain = deriv(v(x))/deriv(v(y))
let hi = length(gain) - 2
let x_gain_spread = 1 - vecmin(gain[1,hi])/vecmax(gain[1,hi])
let x_gain_mid = gain[length(gain)/2]
print x_gain_spread x_gain_mid
.endc
.end
