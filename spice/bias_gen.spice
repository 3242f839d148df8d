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
* VBN until the detector sees the core running, and the latch (HOLD path)
* keeps it off afterwards. The pull-up is cut by RDY, so the detector draws
* nothing once ready. The long trickle stack is the only path that can raise
* START again if the core ever drops to zero with EN still high.
XMSP   START  ENBUF  VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; presets START while EN is low
XMSU1  PULLUP VBN    VDD    VDD  sg13_hv_pmos w=0.35u l=4u   as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; weak, trip near 60 % of final, 35 to 99 % over supply
XMSU2  START  RDY    PULLUP VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; switch, cut once ready
XMSD   START  VBN    VSS    VSS  sg13_hv_nmos w=8u    l=2u   as=2.72p   ad=2.72p   ps=16.68u pd=16.68u ; detector, 0.8 unit, trips below the kicked current at 3.6 V cold
XMSH1  START  STARTB HOLD   VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; latch switch
XMSH2  HOLD   VBN    VSS    VSS  sg13_hv_nmos w=2u    l=2u   as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; latch hold, off when the core is off
XMST1  START  VBN    TRICKLE1 VDD sg13_hv_pmos w=0.35u l=20u as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; trickle, about 0.2 uA in all
XMST2  TRICKLE1 VBN  TRICKLE2 VDD sg13_hv_pmos w=0.35u l=20u as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; trickle
XMST3  TRICKLE2 VBN  TRICKLE3 VDD sg13_hv_pmos w=0.35u l=20u as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; trickle
XMST4  TRICKLE3 VBN  VDD    VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; trickle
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
* then the timer runs at about a tenth of its rate. The qualifier is switched
* off when the boost ends, so that its charge kick lands inside the timer
* window.
XMQS1  UNDER  BOOST  SENSE  VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; switch
XMQS2  SENSE  VBN    VSS    VSS  sg13_hv_nmos w=2.5u  l=2u   as=0.85p   ad=0.85p   ps=5.68u  pd=5.68u  ; quarter of M1
XMQM1  MIRROR MIRROR VDD    VDD  sg13_hv_pmos w=5u    l=2u   as=1.7p    ad=1.7p    ps=10.68u pd=10.68u ; quarter unit, holds REPLICA at the VBP level
XMQM2  UNDER  MIRROR VDD    VDD  sg13_hv_pmos w=4.4u  l=2u   as=1.496p  ad=1.496p  ps=9.48u  pd=9.48u  ; ratio 0.88, 14 % clear of balance
XMQR1  MIRROR BOOST  REPLICA VSS sg13_hv_nmos w=2u    l=0.5u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; switch
XMQR2  REPLICA VBN   REPDEGEN VSS sg13_hv_nmos w=10u  l=2u   as=3.4p    ad=3.4p    ps=20.68u pd=20.68u ; one M2 unit
XRQ    REPDEGEN VSS  VSS         rppd         w=1u    l=158u b=0                                        ; 4R for a quarter of the M2 current
XMQK   UNDER  BOOSTB VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; holds UNDER low once off

* ============================================================================
* Cascode bias
* ============================================================================
* Self-cascode generators: the top device copies the CFOA cascode at the same
* current density, the long bottom device sets its source near 0.3 V.
XMCN1  VBNC   VBP    VDD    VDD  sg13_hv_pmos w=5u    l=2u   as=1.7p    ad=1.7p    ps=10.68u pd=10.68u ; 2.5 uA, quarter unit
XMCN2  VBNC   VBNC   CASN   VSS  sg13_hv_nmos w=2.5u  l=2u   as=0.85p   ad=0.85p   ps=5.68u  pd=5.68u  ; quarter unit cascode copy
XMCN3  CASN   VBNC   VSS    VSS  sg13_hv_nmos w=1u    l=6u   as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; triode, sets the cascode source near 0.33 V at tt
XMCP1  VBPC   VBN    VSS    VSS  sg13_hv_nmos w=2.5u  l=2u   as=0.85p   ad=0.85p   ps=5.68u  pd=5.68u  ; 2.5 uA, quarter unit
XMCP2  VBPC   VBPC   CASP   VDD  sg13_hv_pmos w=5u    l=2u   as=1.7p    ad=1.7p    ps=10.68u pd=10.68u ; quarter unit cascode copy
XMCP3  CASP   VBPC   VDD    VDD  sg13_hv_pmos w=1u    l=2.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; triode, sets the cascode source near 0.32 V below VDD at tt

* ============================================================================
* Cascode line boost
* ============================================================================
* Extra current charges the 1 pF cascode lines until the timer passes about
* 0.8 V. Short devices keep their drain-gate charge, which kicks VBN and VBP
* when the boost ends, small.
XMBN1  BOOSTN VBP    VDD    VDD  sg13_hv_pmos w=2.5u  l=0.5u as=0.85p   ad=0.85p   ps=5.68u  pd=5.68u  ; about 10 uA into VBNC
XMBN2  VBNC   BOOSTB BOOSTN VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; switch
XMBP1  BOOSTP VBN    VSS    VSS  sg13_hv_nmos w=1.25u l=0.5u as=0.425p  ad=0.425p  ps=3.18u  pd=3.18u  ; about 10 uA out of VBPC
XMBP2  VBPC   BOOST  BOOSTP VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; switch
XMBT1  BOOST  TIMER  VDD    VDD  sg13_hv_pmos w=0.35u l=2u   as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; weak, threshold near 0.8 V
XMBT2  BOOST  TIMER  VSS    VSS  sg13_hv_nmos w=2u    l=0.5u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; strong, threshold near 0.8 V
XMBT3  BOOSTB BOOST  VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; logic
XMBT4  BOOSTB BOOST  VSS    VSS  sg13_hv_nmos w=0.5u  l=0.5u as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; logic

* ============================================================================
* Power-down clamps
* ============================================================================
XMKN   VBN    ENB    VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; holds a 2 pF line, no DC
XMKNC  VBNC   ENB    VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; holds a 1 pF line, no DC
XMKP   VBP    ENBUF  VDD    VDD  sg13_hv_pmos w=2u    l=0.5u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; holds a 2 pF line, no DC
XMKPC  VBPC   ENBUF  VDD    VDD  sg13_hv_pmos w=2u    l=0.5u as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; holds a 1 pF line, no DC

* ============================================================================
* Ready timer
* ============================================================================
* The timer charges from a copy of the bias current, so it slows down with
* the bias it waits for. It restarts while KICK is high or EN is low.
XMRC1  TIMER  VBP    VDD    VDD  sg13_hv_pmos w=0.5u  l=2u   as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; 0.25 uA, always on
XMRC2  TIMERSW VBP   VDD    VDD  sg13_hv_pmos w=5u    l=2u   as=1.7p    ad=1.7p    ps=10.68u pd=10.68u ; 2.5 uA, quarter unit
XMRC3  TIMER  UNDER  TIMERSW VDD sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; switch
XMRK   TIMER  KICK   VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; reset while kicking
XMRE   TIMER  ENB    VSS    VSS  sg13_hv_nmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; reset while EN is low
XCR    TIMER  VSS            cap_cmim     w=25u   l=25u                                             ; 0.94 pF, covers the slowest settling with margin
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
CWPULLUP   PULLUP   VSS 5f
CWHOLD     HOLD     VSS 5f
CWKICKMID  KICKMID  VSS 5f
CWTRICKLE1 TRICKLE1 VSS 5f
CWTRICKLE2 TRICKLE2 VSS 5f
CWTRICKLE3 TRICKLE3 VSS 5f
CWUNDER    UNDER    VSS 5f
CWSENSE    SENSE    VSS 5f
CWMIRROR   MIRROR   VSS 5f
CWREPLICA  REPLICA  VSS 5f
CWREPDEGEN REPDEGEN VSS 5f
CWCASN     CASN     VSS 5f
CWCASP     CASP     VSS 5f
CWBOOSTN   BOOSTN   VSS 5f
CWBOOSTP   BOOSTP   VSS 5f
CWBOOST    BOOST    VSS 5f
CWBOOSTB   BOOSTB   VSS 5f
CWTIMER    TIMER    VSS 5f
CWTIMERSW  TIMERSW  VSS 5f
CWRDYB     RDYB     VSS 5f

.ends bias_gen
