# Sequencer through the stock ORFS flow

## Power grid on a small core

### Cause

With the core sized by CORE_UTILIZATION = 40, the sequencer's 1245 um2 of cells gave a core 52.9 um wide. The platform's grid places its TopMetal1 and TopMetal2 straps from an offset of 13.6 um, and pdngen stopped with PDN-0185 (insufficient width to add straps on TopMetal2).

### Fix

The die is fixed at 115 x 115 um with an 80 x 80 um core (DIE_AREA, CORE_AREA), which leaves the platform's 17.5 um margin for the core ring. The platform's grid is used unchanged.

## Worst slack of each corner

### Cause

The per-corner report (flow/corners.tcl) first took the first path that find_timing_paths returned. That is the worst path of the first path group, here the recovery check of the asynchronous reset, so the slow corner read 30.57 ns of setup slack where the flow's own worst slack was 29.93 ns.

### Fix

The paths are sorted by slack (-sort_by_slack) before the first is taken. scripts/flow_report.py also compares the worst of the corners with the flow's finish__timing__setup__ws and finish__timing__hold__ws metrics and fails when they differ by more than 1 ps.

## Slack from invented input constraints

### Cause

Every input had a maximum delay of a fifth of the period and a minimum of 0 ns. The 0.114 ns hold slack was en into the first flop of its synchroniser, which the flow had padded with a delay cell up to its 0.1 ns hold margin, so the figure only echoed that setting. The 29.93 ns setup slack was hold_cycles into count with its 8 ns input delay. Neither path is timed in use, and the paths between flops and the release of rst_n were not reported.

### Fix

flow/constraint.sdc now treats each input as what it is.

- en and bias_rdy are false paths. They change at any time against clk and drive only the first flop of their two-stage synchronisers.
- hold_cycles is a pin setting, changed only while en is low. count loads it on the fourth edge after en rises at the earliest, so it has a three-period setup multicycle and no hold check.
- rst_n keeps the input delays. The RTL has no reset synchroniser, so its release is timed as if the chip's own synchroniser on clk drives rst_n within a fifth of the period. At the edge nearest the release every flop except the first synchroniser stages has its own reset value at D, so a release outside that budget still leaves a known state.

flow/corners.tcl writes, for each Liberty corner, the worst path of every path, of the paths between flops, and of the recovery and removal checks at the flops' reset pins, each with its start and end pin. scripts/flow_report.py prints the worst over both corners as figures and the paths on standard error, and fails if a path between flops or a reset check is worse than the worst of all paths. The flow now inserts three hold buffers, between the two stages of each synchroniser and on rst_n. At commit fe4f666 (run build/flow_base) it inserted ten, with one on each input pin among them.

The table below gives the figures of run build/flow_final (`signoff sim signoff/copquad.toml flow --corner tt`), with the 5 % derate.

| Figure | Slack | Corner | Start | End |
|---|---|---|---|---|
| setup_slack_ns, every path | 30.653 ns | slow | rst_n | count[0]$_DFFE_PN0P_/RESET_B |
| hold_slack_ns, every path | 0.127 ns | fast | state[3]$_DFF_PN0_/Q | state[2]$_DFF_PN0_/D |
| reg_setup_slack_ns | 38.144 ns | slow | state[2]$_DFF_PN0_/Q | count[1]$_DFFE_PN0P_/D |
| reg_hold_slack_ns | 0.127 ns | fast | state[3]$_DFF_PN0_/Q | state[2]$_DFF_PN0_/D |
| recovery_slack_ns | 30.653 ns | slow | rst_n | count[0]$_DFFE_PN0P_/RESET_B |
| removal_slack_ns | 0.305 ns | fast | rst_n | rdy_sync[0]$_DFF_PN0_/RESET_B |

The worst path of every path is the recovery check at the slow corner, and the worst hold path is between flops. Synthesis encodes the state one-hot in five flops (state[0] to state[4]).

## Layout checks

The flow_violations row counts the detailed router's DRC errors. The router skips the kit's LEF58_ENCLOSURE rules without a cut class (warning DRT-0349), so that count is not a DRC.

The bench therefore runs the kit's KLayout deck (run_drc.py) on the routed GDS with one thread, through scripts/flow_drc.py. It runs the kit's main rule set and leaves out the following, with the options named.

- The density deck (--no_density), whose items are the chip's. It holds the global and windowed density of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and the fill density rules AFil.g and GFil.g.
- The extra rules of the maximal deck (--disable_extra_rules).
- The antenna deck, which run_drc.py runs only when asked. The flow's own antenna check found 0 violations (GRT-0012).

Every marker of the main set is counted, its fill-shape rules included, and the figure is klayout_drc_violations. Run build/flow_final gave 0. The routed GDS carries its pins on datatype 2 and their labels on datatype 25, which are the kit's pin layers, so no layer is copied before the deck runs. scripts/flow_drc.py fails if the deck's log shows no pin shapes.

On the GDS of run build/flow_new2, whose DEF is identical to that of build/flow_final, three more runs were made outside the bench. The density deck alone reported 9 items (M1.j to M5.j, TM1.c, TM2.c, AFil.g and GFil.g). The main set with the extra rules and the antenna deck alone each reported none.

LVS of the routed block is not run. The flow's `make lvs` was tried in the run folder of build/flow_new2. It exits without error, but the platform names no KLayout LVS deck, so it only writes "LVS not supported on this platform" in place of a result. The signoff tool does not judge LVS for command benches either.
