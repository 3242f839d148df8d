* ----------------------------------------------------------------------------
* vddl_detector.spice    Flags a missing 1.2 V supply on VDD
* ----------------------------------------------------------------------------
* LOST is high while VDDL is absent and drives the force inputs of both level
* shifters. The pull-up gates sit on VDDL, so the stack is three times weaker
* while VDDL is present, which is when its current counts against the
* power-down budget.

.subckt vddl_detector VDDL LOST VDD VSS

* ============================================================================
* Sense
* ============================================================================
XMN    DET    VDDL   VSS    VSS  sg13_hv_nmos w=2u    l=1u   as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; 19 to 21 uA at 1.08 V, ss, six times the feedback device
XMP1   DET    VDDL   PULL1  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up, 8 x 20 um long
XMP2   PULL1  VDDL   PULL2  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMP3   PULL2  VDDL   PULL3  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMP4   PULL3  VDDL   PULL4  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMP5   PULL4  VDDL   PULL5  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMP6   PULL5  VDDL   PULL6  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMP7   PULL6  VDDL   PULL7  VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up
XMP8   PULL7  VDDL   VDD    VDD  sg13_hv_pmos w=0.35u l=20u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; pull-up, about 0.1 uA in all with VDDL present

* ============================================================================
* Hysteresis and output
* ============================================================================
* The feedback device snaps DET up once it passes the inverter threshold, and
* XMN must beat it before VDDL counts as back.
XMF    DET    DETB   VDD    VDD  sg13_hv_pmos w=0.35u l=16u  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u  ; feedback, 1.3 to 3.4 uA, so VDDL counts as back at 0.65 to 0.85 V
XMI1   DETB   DET    VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; logic
XMI2   DETB   DET    VSS    VSS  sg13_hv_nmos w=0.5u  l=0.5u as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; logic
XMO1   LOST   DETB   VDD    VDD  sg13_hv_pmos w=1u    l=0.5u as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; drives two shifter gates
XMO2   LOST   DETB   VSS    VSS  sg13_hv_nmos w=0.5u  l=0.5u as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; drives two shifter gates

* ============================================================================
* Estimated wire load
* ============================================================================
CWDET      DET      VSS 5f
CWDETB     DETB     VSS 5f
CWPULL1    PULL1    VSS 2f
CWPULL2    PULL2    VSS 2f
CWPULL3    PULL3    VSS 2f
CWPULL4    PULL4    VSS 2f
CWPULL5    PULL5    VSS 2f
CWPULL6    PULL6    VSS 2f
CWPULL7    PULL7    VSS 2f

.ends vddl_detector
