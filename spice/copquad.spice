* ----------------------------------------------------------------------------
* copquad.spice    Four-CFOA voltage-mode universal biquad
* ----------------------------------------------------------------------------
* rppd bodies are 2 um wide, 260 ohm/sq. R1 = R2 were set with the loaded
* CFOA gains so that fo sits in the middle of its window over the corners
* and -40 to 85 C, which puts it at 0.956 MHz at tt, and rq so that Q is 0.82
* at tt. r3 is below r1 = r2 by A1's gain g1, which sets HP's passband to
* unity and the notch zero to fo with r4 = r5. r6 sets A4's gain to unity.
* r7 and r8 are the all-pass weights, r8 set from the BP peak.
*
* The integrators lag by a few degrees at fo, which detunes the notch and
* peaks HP. XRZ1 and XRZ2 in series with C1 and C2 lead them back; XRZ1 also
* takes A1's lag, so XC4 across r4 leads HP by what LP then leads. XC8
* across r8 takes the BP term's lag in the all-pass mode.

* rppd body lengths, shared with the CFOA testbench's loads
.param copquad_r_len   = 123.5u    $ r1, r2, r4, r5
.param copquad_rq_len  = 100.7u
.param copquad_ri_len  = 167.1u    $ R1 = R2
.param copquad_r3_len  = 112.5u
.param copquad_r6_len  = 94.6u
.param copquad_r7_len  = 100u
.param copquad_r8_len  = 40.3u
.param copquad_rz1_len = 16.5u
.param copquad_rz2_len = 4u

* cap_cmim sides
.param copquad_c4_side = 21.8u     $ 0.74 pF
.param copquad_c8_side = 11u       $ 0.2 pF

.subckt copquad VIN VMID LP BP HP NOTCH EN_L HOLD_L AP_L TRIM_L4 TRIM_L3 TRIM_L2 TRIM_L1 TRIM_L0 RDY_L VDD VDDL VSS
XCORE VIN VMID LP BP HP NOTCH EN_L HOLD_L AP_L TRIM_L4 TRIM_L3 TRIM_L2 TRIM_L1 TRIM_L0 RDY_L VDD VDDL VSS HP VBN VBP VBN VBP
+ copquad_core
.ends copquad

* The summer output W1 and the trim sense inputs VBNS and VBPS are ports of
* their own, so that the loop testbenches can break the biquad loop and the
* two trim loops there. copquad ties W1 to HP, VBNS to VBN and VBPS to VBP.
.subckt copquad_core VIN VMID LP BP HP NOTCH EN_L HOLD_L AP_L TRIM_L4 TRIM_L3 TRIM_L2 TRIM_L1 TRIM_L0 RDY_L VDD VDDL VSS
+ W1 VBN VBP VBNS VBPS

* bias, follower trim and controls
XBIAS EN RDY VBNR VBPR VBNC VBPC VDD VSS bias_gen
XTRIM EN VMID VBNR VBPR VBN VBP VBNS VBPS VDD VSS follower_trim
XLSEN EN_L LOST EN ENB VDDL VDD VSS level_shifter

* The hold shifter is fed inverted, so that its safe state without VDDL
* (Y low) is the held one: Y is RELEASE and YB is HOLD.
XIHOLD HOLDB_L HOLD_L VDDL VSS sg13g2_inv_1
XLSHOLD HOLDB_L LOST RELEASE HOLD VDDL VDD VSS level_shifter

* Both shifters hold their last state when VDDL goes away, so LOST forces
* them to the safe one: bias off and capacitors held.
XVDET VDDL LOST VDD VSS vddl_detector

* all-pass mode, forced to the notch mode by LOST
XLSAP AP_L LOST APSEL APSELB VDDL VDD VSS level_shifter

* fo trim code, forced to 0 by LOST like the other shifters
XLST4 TRIM_L4 LOST T4 T4B VDDL VDD VSS level_shifter
XLST3 TRIM_L3 LOST T3 T3B VDDL VDD VSS level_shifter
XLST2 TRIM_L2 LOST T2 T2B VDDL VDD VSS level_shifter
XLST1 TRIM_L1 LOST T1 T1B VDDL VDD VSS level_shifter
XLST0 TRIM_L0 LOST T0 T0B VDDL VDD VSS level_shifter

* RDY back to the 1.2 V domain. The first inverter takes the 3.3 V swing on
* thick oxide, the kit inverter squares it up at full VDDL drive.
XMR1N RDYB_L RDY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR1P RDYB_L RDY VDDL VDDL sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XIRDY RDY_L RDYB_L VDDL VSS sg13g2_inv_1

* A1 inverting summer, HP out
XA1 VMID X1 Z1 W1 VBN VBP VBNC VBPC VDD VSS cfoa
XR1 VIN X1 VSS rppd w=2u l={copquad_r_len} b=0
XR2 LP X1 VSS rppd w=2u l={copquad_r_len} b=0
XRQ BP X1 VSS rppd w=2u l={copquad_rq_len} b=0
XR3 Z1 VMID VSS rppd w=2u l={copquad_r3_len} b=0

* A2 integrator, BP out
XA2 HP X2 Z2 BP VBN VBP VBNC VBPC VDD VSS cfoa
XRI1 X2 VMID VSS rppd w=2u l={copquad_ri_len} b=0
XSW1 Z2 VMID HOLD RELEASE VDD VSS wake_switch

* A3 integrator, LP out
XA3 BP X3 Z3 LP VBN VBP VBNC VBPC VDD VSS cfoa
XRI2 X3 VMID VSS rppd w=2u l={copquad_ri_len} b=0
XSW2 Z3 VMID HOLD RELEASE VDD VSS wake_switch

* C1 and C2, one trimmed array for both
XRZ1 Z2 ZC1 VSS rppd w=2u l={copquad_rz1_len} b=0
XRZ2 Z3 ZC2 VSS rppd w=2u l={copquad_rz2_len} b=0
XCT ZC1 ZC2 VMID T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B VSS trim_array

* A4 notch summer, all-pass in the AP mode. r4, r5, r7 and r8 stay on their
* sources in both modes, and the mode gates steer their far ends to X4 or to
* a dummy. XC4 leads HP by the excess phase that XRZ1 and XRZ2 give LP.
XA4 VMID X4 Z4 NOTCH VBN VBP VBNC VBPC VDD VSS cfoa
XR4 HP R4E VSS rppd w=2u l={copquad_r_len} b=0
XC4 HP R4E cap_cmim w={copquad_c4_side} l={copquad_c4_side}
XR5 LP R5E VSS rppd w=2u l={copquad_r_len} b=0
XR7 VIN R7E VSS rppd w=2u l={copquad_r7_len} b=0
XR8 BP R8E VSS rppd w=2u l={copquad_r8_len} b=0
XC8 BP R8E cap_cmim w={copquad_c8_side} l={copquad_c8_side}
XMG R4E R5E R7E R8E X4 VMID APSEL VDD VSS mode_gates
XR6 Z4 VMID VSS rppd w=2u l={copquad_r6_len} b=0

* estimated wire loads between the cells
CWX1 X1 VSS 60f
CWX2 X2 VSS 30f
CWX3 X3 VSS 30f
CWX4 X4 VSS 40f
CWZ2 Z2 VSS 40f
CWZ3 Z3 VSS 40f
CWC1 ZC1 VSS 10f
CWC2 ZC2 VSS 10f
CWR7 R7E VSS 30f
CWR8 R8E VSS 30f
CWHP HP VSS 50f
CWBP BP VSS 50f
CWLP LP VSS 60f
CWVB VBN VSS 100f
CWVP VBP VSS 100f
CWNC VBNC VSS 80f
CWPC VBPC VSS 80f

.ends copquad_core
