model_cfoa: CFOA parameters of the real-number model
* ----------------------------------------------------------------------------
* model_cfoa.sp    Gains, delays, Z node and swing of one CFOA
* ----------------------------------------------------------------------------
* The CFOA sits as A3 with the loads of the cfoa testbench. The gains and
* output resistances come from 10 kHz as there. The same four runs at 1 MHz
* give the delay of each path from its phase, the Y input capacitance and
* the Z-node admittance. The X-Z delay is taken twice, with Y driven as in
* an integrator and with X fed a current as in a summer, because the two
* differ by about 2 ns. The Z run is repeated with a light W load, so that
* the bench can place the W delay of each output on its own load. A DC
* sweep of Z over the whole supply gives the W swing (swing.dat).
*
* VMID is ideal here. Y and Z are driven against ground, so a reference
* behind 50 ohm would carry the W load current back into the X resistor and
* read it as a Z-node conductance of about 0.4 uS, 20 times the real one.
.include spice/copquad.spice
.option num_threads=1 reltol=1e-4
.csparam vddval = {vdd}
.param cw_load = 1p cw_light = 0.1p
.csparam cw_load = {cw_load}
.csparam cw_light = {cw_light}

VDD   vdd       0  {vdd}
VREF  vmid      0  {vdd/2}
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
CW    wr        0  {cw_load}
IX    0         x  dc 0 ac 0
IW    0         w  dc 0 ac 0

.control
op
let model_x_offset_mv = 1000*(v(x)-v(y))
let model_w_offset_mv = 1000*(v(w)-v(z))
print model_x_offset_mv model_w_offset_mv

* ============================================================================
* Gains at 10 kHz and phases at 1 MHz
* ============================================================================
* plots ac1 to ac4 at 10 kHz, ac5 to ac8 at 1 MHz
foreach frequency 10k 1meg
  alter vy acmag=1
  ac lin 1 $frequency $frequency
  let gx = v(x,vmid)/v(y,vmid)
  let rload = v(x,vmid)/i(vrx)
  let kz = i(vzm)/i(vrx)
  let yy = -i(vy)/v(y,vmid)
  alter vy acmag=0
  alter ix acmag=1
  ac lin 1 $frequency $frequency
  let zx = v(x,vmid)
  let kx = i(vzm)/(i(vrx) - 1)
  alter ix acmag=0
  alter vzs acmag=1
  ac lin 1 $frequency $frequency
  let beta = v(w,vmid)/v(z,vmid)
  let wload = v(w,vmid)/i(vrw)
  let yz = i(vzm)/v(z,vmid)
  alter vzs acmag=0
  alter iw acmag=1
  ac lin 1 $frequency $frequency
  let zw = v(w,vmid)
  alter iw acmag=0
end

let model_rx_kohm = 1e-3/real(1/ac2.zx - 1/ac1.rload)
let model_alpha = real(ac1.gx)*(real(ac1.rload) + 1e3*model_rx_kohm)/real(ac1.rload)
let model_k = -real(ac1.kz)
let model_beta = real(ac3.beta)
let model_rw_kohm = 1e-3/real(1/ac4.zw - 1/ac3.wload)
let model_wload_kohm = 1e-3*real(ac3.wload)
print model_alpha model_k model_beta model_rx_kohm model_rw_kohm model_wload_kohm

let omega = 2*pi*1e6
let model_tx_ns = -1e9*cph(ac5.gx)/omega
let model_tk_ns = -1e9*cph(-ac5.kz)/omega
let model_tw_ns = -1e9*cph(ac7.beta)/omega
let model_cz_pf = 1e12*imag(ac7.yz)/omega
let model_rz_mohm = 1e-6/real(ac7.yz)
let model_tk_summer_ns = -1e9*cph(-ac6.kx)/omega
let zx_out = 1/(1/ac6.zx - 1/ac5.rload)
let model_lx_uh = 1e6*imag(zx_out)/omega
let model_cy_pf = 1e12*imag(ac5.yy)/omega
let model_cw_pf = 1e12*cw_load
let model_cw_light_pf = 1e12*cw_light
print model_tx_ns model_tk_ns model_tw_ns model_cz_pf model_rz_mohm
print model_tk_summer_ns model_lx_uh model_cy_pf model_cw_pf model_cw_light_pf

* plot ac9, the Z run again with the light W load
alter cw = cw_light
alter vzs acmag=1
ac lin 1 1meg 1meg
let model_tw_light_ns = -1e9*cph(v(w,vmid)/v(z,vmid))/(2*pi*1e6)
print model_tw_light_ns
alter vzs acmag=0
alter cw = cw_load

* ============================================================================
* W swing
* ============================================================================
let zlo = 0.05
let zhi = vddval - 0.05
set zlo = "$&zlo"
set zhi = "$&zhi"
dc vzs $zlo $zhi 0.01
wrdata swing.dat v(w)
.endc
.end
