# ----------------------------------------------------------------------------
# config.mk    Stock ORFS settings for the wake sequencer
# ----------------------------------------------------------------------------
export DESIGN_NAME     = copquad_seq
export DESIGN_NICKNAME = copquad_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES          = $(DESIGN_DIR)/../rtl/copquad_seq.sv
export SDC_FILE               = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 40000

# corners
# The flow repairs one corner unless both are named.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's grid puts TopMetal1 and TopMetal2 straps 13.6 um into the
# core, which stops pdngen on a core sized by utilization (PDN-0185).
export DIE_AREA         = 0 0 115 115
export CORE_AREA        = 17.5 17.5 97.5 97.5
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(DESIGN_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route and finish, fill without decap cells
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
