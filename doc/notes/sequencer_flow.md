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

## Layout checks outside the bench

The flow_violations row counts the detailed router's DRC errors. The router skips the kit's LEF58_ENCLOSURE rules without a cut class (warning DRT-0349). The platform's minimal KLayout deck (`make drc` in the ORFS run folder of commit c0d9ffe, not part of the bench) reported 15 items, all of them density rules over the whole die (Metal1 to Metal5, TopMetal1 and TopMetal2, and the fill rules). With USE_FILL = 1 the two TopMetal items cleared and 13 remained. Density is left to the chip's fill, so the bench runs without it. LVS is not run, because the flow's `make lvs` fails as installed.
