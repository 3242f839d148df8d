* ----------------------------------------------------------------------------
* follower_trim.spice    Replica servo nulling the CFOA follower offset
* ----------------------------------------------------------------------------
* Each CFOA follower puts X = Y + Vsg(P shifter) - Vgs(N output), and the
* biquad multiplies that N/P difference by about six at LP. Two replica
* halves copy the follower at Y = VMID with the output device held at its
* design current of 15 uA. Each OTA moves one shifter bias line until its
* replica output equals VMID, which sets the X stage to 15 uA and the W
* stage to 50 uA in every CFOA, whatever Vtn - |Vtp| does.
* The P half's sink copies the N half's current from XMND, and both current
* sources are cascoded, so that the two halves run at one current. The OTA
* loads are drawn at the density of the unit devices, so that both drains of
* each pair sit near the output line. Either mismatch would leave the CFOAs'
* X about 1 mV off Y, which LP carries about five times.
* VBNR and VBPR are the constant-gm unit gates from bias_gen, VBN and VBP
* the trimmed shifter lines for the CFOAs. The replica shifter gates are
* ports of their own (VBNS, VBPS), tied to VBN and VBP above the cell, so that
* a testbench can break each trim loop there.

.subckt follower_trim EN VMID VBNR VBPR VBN VBP VBNS VBPS VDD VSS

* enable inverter
XMIN  ENB  EN   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP  ENB  EN   VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* P half: replica P shifter, N output device at a fixed 30 uA, twice the CFOA's
XMPS  AR   VBPS VDD  VDD  sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; 2x MP1S
XMPL  VSS  VMID AR   AR   sg13_hv_pmos w=170u l=1u ng=20 as=34.85p ad=32.3p ps=195.2u pd=177.6u  ; 2x MP1
XMNO  DPR  AR   XPR  XPR  sg13_hv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  ; 2x MN3
XMNKC XPR  VMID KN   VSS  sg13_hv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  ; cascode, holds XMNK near the Vds of XMND
XMNK  KN   DNR  VSS  VSS  sg13_hv_nmos w=90u l=6u ng=6 as=20.7p ad=17.7p ps=112.88u pd=102.28u  ; copies the N half's 30 uA from XMND
XMPD  DPR  DPR  VDD  VDD  sg13_hv_pmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  ; 2x MPM1, MN3 drain as in the CFOA

* N half: replica N shifter, P output device at a fixed 30 uA
XMNS  BR   VBNS VSS  VSS  sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; 2x MN2S
XMNL  VDD  VMID BR   BR   sg13_hv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; 2x MN2
XMPO  DNR  BR   XNR  XNR  sg13_hv_pmos w=255u l=1u ng=30 as=51p ad=48.45p ps=284u pd=266.4u  ; 2x MP4
XMPKC XNR  VMID KP   VDD  sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; cascode
XMPK  KP   VBPR VDD  VDD  sg13_hv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; 3 units, 30 uA
XMND  DNR  DNR  VSS  VSS  sg13_hv_nmos w=90u l=6u ng=6 as=20.7p ad=17.7p ps=112.88u pd=102.28u  ; MNM1's density, MP4 drain as in the CFOA

* OTA for VBP: X above VMID raises VBP and lowers the P shifter current.
* 40 uA and a weakly inverted pair keep its noise, which every CFOA sees
* as a common offset, under that of one CFOA.
XMA1  QP1  XPR  TP   TP   sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; weak inversion, low noise
XMA2  VBP  VMID TP   TP   sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; weak inversion, low noise
XMA3  QP1  QP1  VDD  VDD  sg13_hv_pmos w=80u l=4u ng=4 as=18.2p ad=18.2p ps=89.8u pd=89.8u  ; unit source density, QP1 near VBP
XMA4  VBP  QP1  VDD  VDD  sg13_hv_pmos w=80u l=4u ng=4 as=18.2p ad=18.2p ps=89.8u pd=89.8u  ; unit source density
XMAT  TP   VBNR VSS  VSS  sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; 4 units, 40 uA tail

* OTA for VBN, PMOS pair so that its output reaches down to VBN
XMB1  QN1  XNR  TN   TN   sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; weak inversion, low noise
XMB2  VBN  VMID TN   TN   sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; weak inversion, low noise
XMB3  QN1  QN1  VSS  VSS  sg13_hv_nmos w=40u l=4u ng=2 as=10.2p ad=10.2p ps=47.4u pd=47.4u  ; unit sink density, QN1 near VBN
XMB4  VBN  QN1  VSS  VSS  sg13_hv_nmos w=40u l=4u ng=2 as=10.2p ad=10.2p ps=47.4u pd=47.4u  ; unit sink density
XMBT  TN   VBPR VDD  VDD  sg13_hv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; 4 units, 40 uA tail

* line decoupling, also the dominant pole of both loops
XCP   VBP  VDD  cap_cmim w=57.7u l=57.7u
XCN   VBN  VSS  cap_cmim w=57.7u l=57.7u

* power-down clamps
XMCN  VBN  ENB  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP  VBP  EN   VDD  VDD  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends follower_trim
