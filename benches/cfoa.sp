cfoa: loaded gains of one CFOA in the LP position
* ----------------------------------------------------------------------------
* cfoa.sp    alpha, k, beta, Rx and Rw with real loads
* ----------------------------------------------------------------------------
* The CFOA sits as A3: R2 on X, Z held at VMID through a zero-volt source,
* W loaded by r2, r5 and the 1 pF sampling load. Four small-signal runs at
* 10 kHz: Y driven, X fed a test current, Z driven, W fed a test current.
* A DC sweep of Y over VMID +- 0.35 V gives the spread of the X-Y gain and
* the headroom of the N shifter sink at the low end. The P shifter sources
* are judged at the high end, with Y and Z both at VMID + 0.35 V, because Z
* and not Y sets the Vsd of MP5S.
.include spice/copquad.spice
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

VY    y_src     0  dc {vdd/2} ac 0
RY    y_src     y  50
XA    y x z w vbn vbp vbnc vbpc vdd 0 cfoa
VRX   x         xr 0
XRX   xr vmid 0 rppd w=2u l={copquad_ri_len} b=0
VZS   z_src     0  dc {vdd/2} ac 0
VZM   z_src     z  0
VRW   w         wr 0
XRW2  wr vmid 0 rppd w=2u l={copquad_r_len} b=0
XRW5  wr vmid 0 rppd w=2u l={copquad_r_len} b=0
CW    wr        0  1p
IX    0         x  dc 0 ac 0
IW    0         w  dc 0 ac 0

.control
op
let cfoa_supply_ua = -1e6*i(vdd)
let x_offset_mv = 1000*(v(x)-v(y))
let w_offset_mv = 1000*(v(w)-v(z))
let ylo = v(vmid) - 0.35
let yhi = v(vmid) + 0.35
set ylo = "$&ylo"
set yhi = "$&yhi"

alter vy acmag=1
ac lin 1 10k 10k
let gx = real(v(x,vmid)/v(y,vmid))
let rload = real(v(x,vmid)/i(vrx))
let kz = real(-i(vzm)/i(vrx))

alter vy acmag=0
alter ix acmag=1
ac lin 1 10k 10k
let zx = real(v(x,vmid))

alter ix acmag=0
alter vzs acmag=1
ac lin 1 10k 10k
let beta = real(v(w,vmid)/v(z,vmid))
let wload = real(v(w,vmid)/i(vrw))

alter vzs acmag=0
alter iw acmag=1
ac lin 1 10k 10k
let zw = real(v(w,vmid))

let cfoa_rx_kohm = 1e-3/(1/ac2.zx - 1/ac1.rload)
let cfoa_alpha = ac1.gx*(ac1.rload + 1e3*cfoa_rx_kohm)/ac1.rload
let cfoa_k = ac1.kz
let cfoa_beta = ac3.beta
let cfoa_rw_kohm = 1e-3/(1/zw - 1/ac3.wload)
print cfoa_alpha cfoa_k cfoa_beta cfoa_rx_kohm cfoa_rw_kohm
print op1.cfoa_supply_ua op1.x_offset_mv op1.w_offset_mv

alter iw acmag=0
dc vy $ylo $yhi 0.01
let gain = deriv(v(x))/deriv(v(y))
let hi = length(gain) - 2
let x_gain_spread = 1 - vecmin(gain[1,hi])/vecmax(gain[1,hi])
let sink_vds_mv = 1000*v(xa.b1)[0]
print x_gain_spread sink_vds_mv

alter @vy[dc] = $yhi
alter @vzs[dc] = $yhi
op
let mp1s_vsd_mv = 1000*(v(vdd) - v(xa.a1))
let mp5s_vsd_mv = 1000*(v(vdd) - v(xa.a2))
let source_vsd_mv = mp1s_vsd_mv
if mp5s_vsd_mv < mp1s_vsd_mv
  let source_vsd_mv = mp5s_vsd_mv
end
print mp1s_vsd_mv mp5s_vsd_mv source_vsd_mv
.endc
.end
