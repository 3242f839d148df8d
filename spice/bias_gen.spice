* ----------------------------------------------------------------------------
* bias_gen.spice    Constant-gm bias with start-up, power-down and ready
* ----------------------------------------------------------------------------

.subckt bias_gen EN RDY VBN VBP VBNC VBPC VDD VSS

* ============================================================================
* Enable buffer
* ============================================================================
XMEN1  ENB    EN     VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; logic, light load
XMEN2  ENB    EN     VSS    VSS  sg13_hv_nmos w=0.5u  l=0.5u as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; logic, light load
XMEN3  ENBUF  ENB    VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; logic, light load
XMEN4  ENBUF  ENB    VSS    VSS  sg13_hv_nmos w=0.5u  l=0.5u as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; logic, light load

* ============================================================================
* Beta multiplier
* ============================================================================
* M2 is four unit devices (K = 4), so gm of the unit sink is about 1/R.
XM1    VBN    VBN    VSS    VSS  sg13_hv_nmos w=10u   l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; the CFOA unit sink, so VBN copies it exactly
XM2A   VBP    VBN    DEGEN  VSS  sg13_hv_nmos w=10u   l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; unit 1 of K = 4
XM2B   VBP    VBN    DEGEN  VSS  sg13_hv_nmos w=10u   l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; unit 2 of K = 4
XM2C   VBP    VBN    DEGEN  VSS  sg13_hv_nmos w=10u   l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; unit 3 of K = 4
XM2D   VBP    VBN    DEGEN  VSS  sg13_hv_nmos w=10u   l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; unit 4 of K = 4
XR     DEGEN  VSS    VSS         rppd         w=2u    l=79u  b=0                                        ; 10.3 kohm, centres the unit sink on 10 uA at tt
XM3    VBN    VBP    VDD    VDD  sg13_hv_pmos w=20u   l=2u   as=6.8p    ad=6.8p    ps=40.68u pd=40.68u ; the CFOA unit source, 1:1 mirror
XM4    VBP    VBP    VDD    VDD  sg13_hv_pmos w=20u   l=2u   as=6.8p    ad=6.8p    ps=40.68u pd=40.68u ; the CFOA unit source, so VBP copies it exactly

* ============================================================================
* Start-up
* ============================================================================
* START is high while the core is off. KICK then pulls current from VBP into
* VBN until the detector sinks more than the pull-up, at 6 to 17 % of the
* final current, and the hold path keeps it off afterwards. The pull-up stays
* on while EN is high, so that it restarts a core that ever drops to zero.
XMSP   START  ENBUF  VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; presets START while EN is low
XMSU1  START  VSS    PULL1  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up, 0.3 to 0.7 uA in all
XMSU2  PULL1  VSS    PULL2  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMSU3  PULL2  VSS    PULL3  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMSU4  PULL3  VSS    VDD    VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMSD   START  VBN    VSS    VSS  sg13_hv_nmos w=5u    l=2u   as=1.7p    ad=1.7p    ps=10.68u pd=10.68u ; detector, half unit, 4 uA or more once running
XMSH1  START  STARTB HOLD   VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; latch switch
XMSH2  HOLD   VBN    VSS    VSS  sg13_hv_nmos w=2u    l=2u   as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; latch hold, off when the core is off
XMSI1  STARTB START  VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; logic
XMSI2  STARTB START  VSS    VSS  sg13_hv_nmos w=0.5u  l=0.5u as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; logic
XMSI3  KICK   STARTB VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; logic
XMSI4  KICK   STARTB VSS    VSS  sg13_hv_nmos w=0.5u  l=0.5u as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; logic
XMSK1  VBP    KICK   KICKMID VSS sg13_hv_nmos w=0.5u  l=2u   as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; long, a few tens of uA, limits the overshoot
XMSK2  KICKMID ENBUF VBN    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; blocks the kick path between clamps

* ============================================================================
* Ready qualifier
* ============================================================================
* REPLICA copies one M2 unit with 4R, SENSE copies M1 at a quarter. Their
* ratio falls from 4 to 1 as VBN reaches its final value, and UNDER drops when
* it passes 1/0.88, at 63 to 70 % of the final current at any supply. Until
* then the timer runs at about a tenth of its rate. The qualifier stays on
* while EN is high, because switching it off kicks VBN by a few percent.
XMQS1  UNDER  ENBUF  SENSE  VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; switch
XMQS2  SENSE  VBN    VSS    VSS  sg13_hv_nmos w=2.5u  l=2u   as=0.85p   ad=0.85p   ps=5.68u  pd=5.68u  ; quarter of M1
XMQM1  MIRROR MIRROR VDD    VDD  sg13_hv_pmos w=5u    l=2u   as=1.7p    ad=1.7p    ps=10.68u pd=10.68u ; quarter unit, holds REPLICA at the VBP level
XMQM2  UNDER  MIRROR VDD    VDD  sg13_hv_pmos w=4.4u  l=2u   as=1.496p  ad=1.496p  ps=9.48u  pd=9.48u  ; ratio 0.88, 14 % clear of balance
XMQR1  MIRROR ENBUF  REPLICA VSS sg13_hv_nmos w=2u    l=0.5u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; switch
XMQR2  REPLICA VBN   REPDEGEN VSS sg13_hv_nmos w=10u  l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; one M2 unit
XRQ    REPDEGEN VSS  VSS         rppd         w=1u    l=158u b=0                                        ; 4R for a quarter of the M2 current

* ============================================================================
* Cascode bias
* ============================================================================
* Self-cascode generators: the top device copies the CFOA cascode at the same
* current density, the long bottom device sets its source near 0.3 V. VBPC
* starts from its clamp at VDD, so its generator runs at three units to
* settle before the trimmed lines and let the ready timer stay short.
XMCN1  VBNC   VBP    VDD    VDD  sg13_hv_pmos w=40u   l=2u   as=13.6p   ad=13.6p   ps=80.68u pd=80.68u ; 20 uA, two units, slews the cascode gates without a boost
XMCN2  VBNC   VBNC   CASN   VSS  sg13_hv_nmos w=20u   l=2u   as=6.8p    ad=6.8p    ps=40.68u pd=40.68u ; two unit cascode copies
XMCN3  CASN   VBNC   VSS    VSS  sg13_hv_nmos w=8u    l=6u   as=2.72p   ad=2.72p   ps=16.68u pd=16.68u ; triode, sets the cascode source near 0.33 V at tt
XMCP1A VBPC   VBN    VSS    VSS  sg13_hv_nmos w=10u   l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; unit 1 of 3, 30 uA slews 2.1 pF of cascode gates ahead of the trimmed lines
XMCP1B VBPC   VBN    VSS    VSS  sg13_hv_nmos w=10u   l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; unit 2 of 3
XMCP1C VBPC   VBN    VSS    VSS  sg13_hv_nmos w=10u   l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; unit 3 of 3
XMCP2  VBPC   VBPC   CASP   VDD  sg13_hv_pmos w=60u   l=2u   ng=6 as=14.4p ad=11.4p  ps=82.88u pd=62.28u ; three unit cascode copies
XMCP3  CASP   VBPC   VDD    VDD  sg13_hv_pmos w=12u   l=2.5u ng=2 as=4.08p  ad=2.28p   ps=25.36u pd=12.76u ; triode, sets the cascode source near 0.32 V below VDD at tt

* ============================================================================
* Power-down clamps
* ============================================================================
XMKN   VBN    ENB    VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; holds a 2 pF line, no DC
XMKNC  VBNC   ENB    VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; holds a 2 pF line, no DC
XMKP   VBP    ENBUF  VDD    VDD  sg13_hv_pmos w=2u    l=0.5u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; holds a 2 pF line, no DC
XMKPC  VBPC   ENBUF  VDD    VDD  sg13_hv_pmos w=2u    l=0.5u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; holds a 2 pF line, no DC

* ============================================================================
* Ready timer
* ============================================================================
* The timer charges from a copy of the bias current, so it slows down with
* the bias it waits for. It restarts while KICK is high or EN is low. RDY
* stands for every line that the CFOAs use, so the timer also outlasts the
* trimmed VBN and VBP of follower_trim, which settle last after an enable,
* and the cascode lines under their full load, last after a supply ramp
* (VBPC at 3.0 V and 85 C with bcs passives).
XMRC1  TIMER  VBP    VDD    VDD  sg13_hv_pmos w=0.5u  l=2u   as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; 0.25 uA, always on
XMRC2  TIMERSW VBP   VDD    VDD  sg13_hv_pmos w=5u    l=2u   as=1.7p    ad=1.7p    ps=10.68u pd=10.68u ; 2.5 uA, quarter unit
XMRC3  TIMER  UNDER  TIMERSW VDD sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; switch
XMRK   TIMER  KICK   VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; reset while kicking
XMRE   TIMER  ENB    VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; reset while EN is low
XCR    TIMER  VSS            cap_cmim     w=24.6u l=24.6u                                           ; 0.91 pF, RDY 80 ns or more after the last bias line
XMRI1  RDYB   TIMER  VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; logic
XMRI2  RDYB   TIMER  VSS    VSS  sg13_hv_nmos w=0.5u  l=0.5u as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; logic
XMRO1  RDY    RDYB   VDD    VDD  sg13_hv_pmos w=2u    l=0.5u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; drives 20 fF in about 1 ns
XMRO2  RDY    RDYB   VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; drives 20 fF in about 1 ns

* ============================================================================
* Estimated wire load
* ============================================================================
* 5 fF a net, to be replaced by extraction. Without it the start-up latch
* flips on nets of a few fF and ngspice stops with "timestep too small".
CWENB      ENB      VSS 5f
CWENBUF    ENBUF    VSS 5f
CWDEGEN    DEGEN    VSS 5f
CWSTART    START    VSS 5f
CWSTARTB   STARTB   VSS 5f
CWKICK     KICK     VSS 5f
CWHOLD     HOLD     VSS 5f
CWKICKMID  KICKMID  VSS 5f
CWPULL1    PULL1    VSS 5f
CWPULL2    PULL2    VSS 5f
CWPULL3    PULL3    VSS 5f
CWUNDER    UNDER    VSS 5f
CWSENSE    SENSE    VSS 5f
CWMIRROR   MIRROR   VSS 5f
CWREPLICA  REPLICA  VSS 5f
CWREPDEGEN REPDEGEN VSS 5f
CWCASN     CASN     VSS 5f
CWCASP     CASP     VSS 5f
CWTIMER    TIMER    VSS 5f
CWTIMERSW  TIMERSW  VSS 5f
CWRDYB     RDYB     VSS 5f

.ends bias_gen
