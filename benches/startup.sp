bias_gen start-up after an enable step and after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp    Bias start-up time and ready margin of bias_gen
* ----------------------------------------------------------------------------
* Two copies of bias_gen run in one transient. Copy 1 gets an enable step on a
* steady supply, copy 2 a supply ramp from 0 V with EN following VDD. Each
* bias line carries the estimated gate load of four CFOAs, and the bias is
* read as the current of one unit NMOS sink and one unit PMOS source.

.param tedge = 0.2u
.param tramp = 1u
.csparam vddval = {vdd}

* ============================================================================
* Case 1: enable step, steady supply
* ============================================================================
VDD1   vdd1   0      {vdd}
VMID1  mid1   0      {vdd/2}
VEN1   enx1   0      pwl(0 0 {tedge} 0 {tedge+1n} {vdd})
REN1   enx1   en1    1k

XBIAS1 en1 rdy1 vbn1 vbp1 vbnc1 vbpc1 vdd1 0 bias_gen

* estimated load of four CFOAs
CLN1   vbn1   0      2p
CLP1   vbp1   vdd1   2p
CLNC1  vbnc1  0      1p
CLPC1  vbpc1  vdd1   1p
* one sg13_hv inverter input
CRDY1  rdy1   0      20f

* unit sink and source
VSN1   mid1   dn1    0
XSN1   dn1 vbn1 0 0       sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VSP1   dp1    mid1   0
XSP1   dp1 vbp1 vdd1 vdd1 sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ============================================================================
* Case 2: supply ramp from 0 V, EN tied high
* ============================================================================
VDD2   vdd2   0      pwl(0 0 {tramp} {vdd})
VMID2  mid2   0      pwl(0 0 {tramp} {vdd/2})
VEN2   enx2   0      pwl(0 0 {tramp} {vdd})
REN2   enx2   en2    1k

XBIAS2 en2 rdy2 vbn2 vbp2 vbnc2 vbpc2 vdd2 0 bias_gen

* estimated load of four CFOAs
CLN2   vbn2   0      2p
CLP2   vbp2   vdd2   2p
CLNC2  vbnc2  0      1p
CLPC2  vbpc2  vdd2   1p
* one sg13_hv inverter input
CRDY2  rdy2   0      20f

* unit sink and source
VSN2   mid2   dn2    0
XSN2   dn2 vbn2 0 0       sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VSP2   dp2    mid2   0
XSP2   dp2 vbp2 vdd2 vdd2 sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

.option method=gear reltol=1e-4 num_threads=1
.save en1 rdy1 vdd2 rdy2 i(VSN1) i(VSP1) i(VSN2) i(VSP2)

* ============================================================================
* Measurements
* ============================================================================
* Case 1 counts from EN crossing VDD/2 at the cell pin. Case 2 counts from the
* end of the ramp (VDD at 99 % of final), because the bias cannot be final
* before the supply is, and the wake sequencer only runs once it is up. The
* bias is within 5 % when both currents are, for good: the last time the
* larger deviation falls through 5 %. "Final" is the mean of the last 0.5 us,
* which must agree within 1 % with the 0.5 us before it, and a final current
* under 1 uA counts as none. Any measure that misses its event stops the run
* with an error and prints no figure.
.control
tran 1n 4u 0 2n

let tend   = 4e-6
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

  * final currents
  let sinkfin = -1
  let sinkold = -1
  let srcfin  = -1
  let srcold  = -1
  meas tran sinkfin avg sink   from=$&tlate  to=$&tend  > /dev/null
  meas tran sinkold avg sink   from=$&tearly to=$&tlate > /dev/null
  meas tran srcfin  avg source from=$&tlate  to=$&tend  > /dev/null
  meas tran srcold  avg source from=$&tearly to=$&tlate > /dev/null
  if sinkfin < 1e-6 or srcfin < 1e-6 or sinkold < 1e-6 or srcold < 1e-6
    echo "error: case $case has no bias current"
    let failed = 1
    break
  end
  if abs(sinkold/sinkfin - 1) > 0.01 or abs(srcold/srcfin - 1) > 0.01
    echo "error: case $case bias still moving at the end of the run"
    let failed = 1
    break
  end

  * events
  let devsink = abs(sink/sinkfin - 1)
  let devsrc  = abs(source/srcfin - 1)
  let dev     = (devsink + devsrc + abs(devsink - devsrc))/2
  let tref  = -1
  let tbias = -1
  let trdy  = -1
  if $case = 1
    meas tran tref when v(en1)=$&vhalf rise=1 > /dev/null
  else
    meas tran tref when v(vdd2)=$&vfull rise=1 > /dev/null
  end
  meas tran tbias when dev=0.05 fall=last > /dev/null
  meas tran trdy  when v(rdy$case)=$&vhalf rise=1 > /dev/null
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
