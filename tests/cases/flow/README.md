Excerpts of one ORFS run of the wake sequencer (flow/run.sh, run folder
build/flow_new2 of `signoff sim signoff/copquad.toml flow --corner tt`) in the
flow's own folder layout. 6_corners.rpt is whole, 6_report.json keeps the
finish stage's timing metrics, 5_2_route.json the detailed router's DRC
counts, and 6_final.sdc the header, the clock, the timing exceptions as
write_sdc breaks them over lines, and the derates. The test cases that break
a report edit a copy of this folder.
