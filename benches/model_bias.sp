model_bias: bias start and ready times of the real-number model
* ----------------------------------------------------------------------------
* model_bias.sp    EN_L step into the bias chain, four CFOA loads
* ----------------------------------------------------------------------------
* The bias chain of copquad from the EN_L shifter to RDY_L, with the four
* CFOAs idle at VMID as the load of every bias line. The trimmed lines are
* read as the current of one more unit sink and source, the cascode lines as
* voltages (bias.dat), as in the startup testbench. VDD ramps from 0 V
* because the powered-down circuit has no operating point that ngspice finds
* reliably.
.include spice/copquad.spice
.option num_threads=1 method=gear reltol=1e-4

.param ten   = 1.5u

* ============================================================================
* Supplies, reference and enable
* ============================================================================
VDD    vdd       0      pwl(0 0 1u {vdd})
VDDL   vddl      0      {vddl}
VREF   vmid_src  0      {vdd/2}
RREF   vmid_src  vmid   50
CREF   vmid      0      100p
VEN    en_src    0      pwl(0 0 {ten} 0 {ten+1n} {vddl})
REN    en_src    en_l   1k

* ============================================================================
* Bias chain as in copquad
* ============================================================================
XLSEN  en_l 0 en enb vddl vdd 0 level_shifter
XBIAS  en rdy vbnr vbpr vbnc vbpc vdd 0 bias_gen
XTRIM  en vmid vbnr vbpr vbn vbp vbn vbp vdd 0 follower_trim
XMR1N  rdyb_l rdy 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR1P  rdyb_l rdy vddl vddl sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XIRDY  rdy_l rdyb_l vddl 0 sg13g2_inv_1
CRDY   rdy_l 0 5f

* ============================================================================
* CFOA loads, held at VMID
* ============================================================================
XA1    vmid x1 vmid w1 vbn vbp vbnc vbpc vdd 0 cfoa
XA2    vmid x2 vmid w2 vbn vbp vbnc vbpc vdd 0 cfoa
XA3    vmid x3 vmid w3 vbn vbp vbnc vbpc vdd 0 cfoa
XA4    vmid x4 vmid w4 vbn vbp vbnc vbpc vdd 0 cfoa
XRX1   x1 vmid 0 rppd w=2u l={copquad_ri_len} b=0
XRX2   x2 vmid 0 rppd w=2u l={copquad_ri_len} b=0
XRX3   x3 vmid 0 rppd w=2u l={copquad_ri_len} b=0
XRX4   x4 vmid 0 rppd w=2u l={copquad_ri_len} b=0
XRW1   w1 vmid 0 rppd w=2u l={copquad_r_len} b=0
XRW2   w2 vmid 0 rppd w=2u l={copquad_r_len} b=0
XRW3   w3 vmid 0 rppd w=2u l={copquad_r_len} b=0
XRW4   w4 vmid 0 rppd w=2u l={copquad_r_len} b=0
CWVB   vbn  0 100f
CWVP   vbp  0 100f
CWNC   vbnc 0 80f
CWPC   vbpc 0 80f

* unit sink and source on the trimmed lines
VSN    vmid_src  dn  0
XSN    dn vbn 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VSP    dp  vmid_src  0
XSP    dp vbp vdd vdd sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

.save v(en_l) v(rdy_l) v(vbnc) v(vbpc) i(vsn) i(vsp)
.control
tran 1n 4u 0 2n
wrdata bias.dat v(en_l) v(rdy_l) i(vsn) i(vsp) v(vbnc) v(vbpc)
.endc
.end
