bias start-up of copquad after an enable step and after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp    Bias start-up time and ready margin on every bias line
* ----------------------------------------------------------------------------
* Two copies of copquad run in one transient, so that every bias line carries
* its real load: the follower_trim cell on bias_gen's own lines, the four
* CFOAs on the trimmed VBN and VBP and on the cascode lines VBNC and VBPC.
* Copy 1 gets EN_L after VDD has settled, copy 2 has EN_L high while VDD
* ramps from 0 V. The capacitors stay held throughout. The trimmed lines are
* read as the current of one more unit sink and source, the cascode lines as
* voltages.

.include spice/copquad.spice
.param tramp = 1u
.param ten   = 1.5u
.csparam vddval = {vdd}

* ============================================================================
* Supplies and references, shared
* ============================================================================
* VDD starts from 0 V in both copies, because the powered-down circuit has no
* operating point that ngspice finds reliably at every corner.
VDD    vdd       0      pwl(0 0 {tramp} {vdd})
VDDL   vddl      0      {vddl}
VREF   vmid_src  0      {vdd/2}
RREF   vmid_src  vmid   50
CREF   vmid      0      100p
VIN    vin_src   0      {vdd/2}
RIN    vin_src   vin    50
VHLD   hold_src  0      {vddl}
.include benches/trim_code.spice

* ============================================================================
* Copy 1: enable step on a settled supply
* ============================================================================
VEN1   en_src1   0      pwl(0 0 {ten} 0 {ten+1n} {vddl})
REN1   en_src1   en_l1  1k
RHLD1  hold_src  hold_l1 1k
XDUT1  vin vmid lp1 bp1 hp1 notch1 en_l1 hold_l1 ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l1 vdd vddl 0 copquad
CLOAD1 lp1       0      1p
CRDY1  rdy_l1    0      5f

VSN1   vmid_src  dn1    0
XSN1   dn1 xdut1.vbn 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VSP1   dp1       vmid_src 0
XSP1   dp1 xdut1.vbp vdd vdd sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ============================================================================
* Copy 2: supply ramp with EN_L already high
* ============================================================================
REN2   vddl      en_l2  1k
RHLD2  hold_src  hold_l2 1k
XDUT2  vin vmid lp2 bp2 hp2 notch2 en_l2 hold_l2 ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l2 vdd vddl 0 copquad
CLOAD2 lp2       0      1p
CRDY2  rdy_l2    0      5f

VSN2   vmid_src  dn2    0
XSN2   dn2 xdut2.vbn 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VSP2   dp2       vmid_src 0
XSP2   dp2 xdut2.vbp vdd vdd sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

.option method=gear reltol=1e-4 num_threads=1
.save v(xdut1.xcore.en) v(vdd) v(xdut1.xcore.rdy) v(xdut2.xcore.rdy)
+ v(xdut1.xcore.vbnc) v(xdut1.xcore.vbpc) v(xdut2.xcore.vbnc) v(xdut2.xcore.vbpc)
+ i(VSN1) i(VSP1) i(VSN2) i(VSP2)

* ============================================================================
* Measurements
* ============================================================================
* Copy 1 counts from EN crossing VDD/2 at the bias_gen pin, copy 2 from VDD
* at 99 % of final, because the bias cannot be final before the supply is.
* The bias is within 5 % when both unit currents are within 5 % and both
* cascode lines within 5 mV, for good: the last time that the largest
* deviation, with 5 mV scaled to 5 %, falls through 5 %. "Final" is the mean
* of the last 0.5 us, which must agree with the 0.5 us before it within 1 %
* (1 mV on the cascode lines), and a final current under 1 uA counts as none.
* Any measure that misses its event stops the run with an error and prints no
* figure.
.control
tran 1n 4.5u 0 2n

let tend   = 4.5e-6
let half   = 0.5e-6
let tlate  = tend - half
let tearly = tend - 2*half
let vhalf  = vddval/2
let vfull  = 0.99*vddval
let failed = 0

if time[length(time)-1] < tend - 1e-9
  echo "error: transient stopped early"
  quit 1
end

foreach case 1 2
  let sink   = i(VSN$case)
  let source = i(VSP$case)
  if $case = 1
    let casn  = v(xdut1.xcore.vbnc)
    let casp  = v(xdut1.xcore.vbpc)
    let ready = v(xdut1.xcore.rdy)
  else
    let casn  = v(xdut2.xcore.vbnc)
    let casp  = v(xdut2.xcore.vbpc)
    let ready = v(xdut2.xcore.rdy)
  end

  * final values
  let sinkfin = -1
  let sinkold = -1
  let srcfin  = -1
  let srcold  = -1
  let casnfin = -1
  let casnold = -1
  let caspfin = -1
  let caspold = -1
  meas tran sinkfin avg sink   from=$&tlate  to=$&tend  > /dev/null
  meas tran sinkold avg sink   from=$&tearly to=$&tlate > /dev/null
  meas tran srcfin  avg source from=$&tlate  to=$&tend  > /dev/null
  meas tran srcold  avg source from=$&tearly to=$&tlate > /dev/null
  meas tran casnfin avg casn   from=$&tlate  to=$&tend  > /dev/null
  meas tran casnold avg casn   from=$&tearly to=$&tlate > /dev/null
  meas tran caspfin avg casp   from=$&tlate  to=$&tend  > /dev/null
  meas tran caspold avg casp   from=$&tearly to=$&tlate > /dev/null
  if sinkfin < 1e-6 or srcfin < 1e-6 or sinkold < 1e-6 or srcold < 1e-6
    echo "error: case $case has no bias current"
    let failed = 1
    break
  end
  if casnfin < 0.1 or caspfin > vddval - 0.1
    echo "error: case $case has a cascode line at its power-down clamp"
    let failed = 1
    break
  end
  if abs(sinkold/sinkfin - 1) > 0.01 or abs(srcold/srcfin - 1) > 0.01
    echo "error: case $case bias still moving at the end of the run"
    let failed = 1
    break
  end
  if abs(casnold - casnfin) > 1e-3 or abs(caspold - caspfin) > 1e-3
    echo "error: case $case cascode line still moving at the end of the run"
    let failed = 1
    break
  end

  * largest deviation
  let devsink = abs(sink/sinkfin - 1)
  let devsrc  = abs(source/srcfin - 1)
  let devcasn = abs(casn - casnfin)*10
  let devcasp = abs(casp - caspfin)*10
  let devcur  = (devsink + devsrc + abs(devsink - devsrc))/2
  let devcas  = (devcasn + devcasp + abs(devcasn - devcasp))/2
  let dev     = (devcur + devcas + abs(devcur - devcas))/2

  * events
  let tref  = -1
  let tbias = -1
  let trdy  = -1
  if $case = 1
    meas tran tref when v(xdut1.xcore.en)=$&vhalf rise=1 > /dev/null
  else
    meas tran tref when v(vdd)=$&vfull rise=1 > /dev/null
  end
  meas tran tbias when dev=0.05 fall=last > /dev/null
  meas tran trdy  when ready=$&vhalf rise=1 > /dev/null
  if tref < 0 or tbias < 0 or trdy < 0
    echo "error: case $case missed an event"
    let failed = 1
    break
  end

  let start$case  = (tbias - tref)*1e6
  let margin$case = (trdy - tbias)*1e9
  if $case = 1
    let biasfin = sinkfin*1e6
  end
end

if failed > 0
  quit 1
end

* worse of the two cases
let start_us      = (start1 + start2 + abs(start1 - start2))/2
let rdy_margin_ns = (margin1 + margin2 - abs(margin1 - margin2))/2
let bias_ua       = biasfin
print start_us
print rdy_margin_ns
print bias_ua
.endc

.end
