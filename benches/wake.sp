wake: settling of the whole circuit after enable, with the sequencer
* ----------------------------------------------------------------------------
* wake.sp    Enable to LP within 1 %, 0.3 V step held in power-down
* ----------------------------------------------------------------------------
* VIN sits 0.3 V above VMID from the start, so LP must settle 0.3 V below
* VMID once the integrators are released. The sequencer runs in Icarus
* through d_cosim on the 25 MHz bench clock. VDD ramps up over the first
* microsecond, because the powered-down circuit has no operating point that
* ngspice finds reliably, and en follows at 1.5 us. With vdd_delay, VDD ramps
* only after en, and settling counts from VDD within 1 % of its final value.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 method=gear reltol=1e-4

.param hold_cycles = 8
.param period      = 40n
.param en_time     = 1.5u
.param vdd_ramp    = 1
.param vdd_delay   = 0
.param tstop       = {max(en_time, vdd_delay + 1u) + 4.5u}

VIN  vin_src  0  {vdd/2 + 0.3}

* ============================================================================
* Clock, reset, enable and hold count
* ============================================================================
* The clock drives only the sequencer, so it reaches the bridge without a
* buffer, whose edges would cost the transient most of its time steps.
vclock   clock_src  0  pulse(0 {vddl} 0 1n 1n {period/2 - 1n} {period})
rclock   clock_src  clock  50

vrst     rst_src  0  pwl(0 0 100n 0 101n {vddl})
rrst     rst_src  rst_n  1k
vena     en_src_l 0  pwl(0 0 {en_time} 0 {en_time + 1n} {vddl})
rena     en_src_l en  1k

vhc3     hc3_src  0  {vddl * (floor(hold_cycles/8))}
vhc2     hc2_src  0  {vddl * (floor(hold_cycles/4) - 2*floor(hold_cycles/8))}
vhc1     hc1_src  0  {vddl * (floor(hold_cycles/2) - 2*floor(hold_cycles/4))}
vhc0     hc0_src  0  {vddl * (hold_cycles - 2*floor(hold_cycles/2))}
rhc3     hc3_src  hc3  1k
rhc2     hc2_src  hc2  1k
rhc1     hc1_src  hc1  1k
rhc0     hc0_src  hc0  1k

* ============================================================================
* Sequencer
* ============================================================================
* One threshold at VDDL/2, so that the bridge never passes X, which Verilog
* would count as an extra clock edge. hold_cycles goes in MSB first.
.model bridge_in  adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n
.model bridge_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.5n t_fall=0.5n
.model sequencer  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/copquad_seq.vvp"]

ain   [clock rst_n en rdy_l hc3 hc2 hc1 hc0]
+     [clock_d rst_n_d en_d bias_rdy_d hc3_d hc2_d hc1_d hc0_d]  bridge_in
aseq  [clock_d rst_n_d en_d bias_rdy_d hc3_d hc2_d hc1_d hc0_d]
+     [bias_en_d hold_d ready_d]  sequencer
aout  [bias_en_d hold_d ready_d]  [bias_en_dac hold_dac ready_dac]  bridge_out

* kit buffers on VDDL ahead of copquad's shifters
xbias_buf    en_l_buf    bias_en_dac  vddl  0  sg13g2_buf_1
xhold_buf    hold_l_buf  hold_dac     vddl  0  sg13g2_buf_1
xready_buf   ready_l     ready_dac    vddl  0  sg13g2_buf_1
VEN   en_src   en_l_buf   0
VHLD  hold_src hold_l_buf 0

* ============================================================================
* Run and figures
* ============================================================================
* start of the wake, the later of en and VDD within 1 %
BSTART start 0 V = u(v(en) - {vddl/2}) * u(v(vdd) - {0.99*vdd})

.tran 1n {tstop} 0 5n
.save v(lp) v(vmid) v(en) v(start) v(xdut.xcore.rdy) v(hold_l) v(ready_l)

.meas tran t_en      when v(en)={vddl/2}              rise=1
.meas tran t_start   when v(start)=0.5                rise=1
.meas tran t_rdy     when v(xdut.xcore.rdy)={vdd/2}   rise=1
.meas tran t_release when v(hold_l)={vddl/2}          fall=1  td={max(en_time, vdd_delay)}
.meas tran t_ready   when v(ready_l)={vddl/2}         rise=1
.meas tran rdy_us     param='(t_rdy - t_en) * 1e6'
.meas tran release_us param='(t_release - t_en) * 1e6'
.meas tran seq_ok     param='(t_rdy > t_en) * (t_release > t_rdy) * (t_ready > t_release)'

.control
run
wrdata wake.dat v(lp,vmid) v(start)
quit
.endc
.end
