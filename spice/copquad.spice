* ----------------------------------------------------------------------------
* copquad.spice    Four-CFOA voltage-mode universal biquad
* ----------------------------------------------------------------------------
* rppd bodies are 2 um wide, 260 ohm/sq. R1 = R2 were set with the loaded
* CFOA gains so that fo sits in the middle of its window over the corners
* and -40 to 85 C, which puts it at 0.956 MHz at tt, and rq so that Q is 0.82
* at tt.

* rppd body lengths, shared with the CFOA testbench's loads
.param copquad_r_len  = 123.5u
.param copquad_rq_len = 102.5u
.param copquad_ri_len = 184.3u

.subckt copquad VIN VMID LP BP HP NOTCH EN_L HOLD_L TRIM_L4 TRIM_L3 TRIM_L2 TRIM_L1 TRIM_L0 RDY_L VDD VDDL VSS
XCORE VIN VMID LP BP HP NOTCH EN_L HOLD_L TRIM_L4 TRIM_L3 TRIM_L2 TRIM_L1 TRIM_L0 RDY_L VDD VDDL VSS HP VBN VBP VBN VBP
+ copquad_core
.ends copquad

* The summer output W1 and the trim sense inputs VBNS and VBPS are ports of
* their own, so that the loop testbenches can break the biquad loop and the
* two trim loops there. copquad ties W1 to HP, VBNS to VBN and VBPS to VBP.
.subckt copquad_core VIN VMID LP BP HP NOTCH EN_L HOLD_L TRIM_L4 TRIM_L3 TRIM_L2 TRIM_L1 TRIM_L0 RDY_L VDD VDDL VSS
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
XR3 Z1 VMID VSS rppd w=2u l={copquad_r_len} b=0

* A2 integrator, BP out
XA2 HP X2 Z2 BP VBN VBP VBNC VBPC VDD VSS cfoa
XRI1 X2 VMID VSS rppd w=2u l={copquad_ri_len} b=0
XSW1 Z2 VMID HOLD RELEASE VDD VSS wake_switch

* A3 integrator, LP out
XA3 BP X3 Z3 LP VBN VBP VBNC VBPC VDD VSS cfoa
XRI2 X3 VMID VSS rppd w=2u l={copquad_ri_len} b=0
XSW2 Z3 VMID HOLD RELEASE VDD VSS wake_switch

* C1 and C2, one trimmed array for both
XCT Z2 Z3 VMID T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B VSS trim_array

* A4 notch summer
XA4 VMID X4 Z4 NOTCH VBN VBP VBNC VBPC VDD VSS cfoa
XR4 HP X4 VSS rppd w=2u l={copquad_r_len} b=0
XR5 LP X4 VSS rppd w=2u l={copquad_r_len} b=0
XR6 Z4 VMID VSS rppd w=2u l={copquad_r_len} b=0

* estimated wire loads between the cells
CWX1 X1 VSS 60f
CWX2 X2 VSS 30f
CWX3 X3 VSS 30f
CWX4 X4 VSS 40f
CWZ2 Z2 VSS 40f
CWZ3 Z3 VSS 40f
CWHP HP VSS 50f
CWBP BP VSS 50f
CWLP LP VSS 60f
CWVB VBN VSS 100f
CWVP VBP VSS 100f
CWNC VBNC VSS 80f
CWPC VBPC VSS 80f

.ends copquad_core
