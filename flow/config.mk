# ORFS configuration of the taprill logic on ihp-sg13g2
export DESIGN_NAME     = taprill_top
export DESIGN_NICKNAME = taprill
export PLATFORM        = ihp-sg13g2

export TAPRILL_FLOW = $(TAPRILL_ROOT)/flow
export VERILOG_FILES = $(TAPRILL_ROOT)/rtl/taprill_pkg.sv \
                       $(filter-out $(TAPRILL_ROOT)/rtl/taprill_pkg.sv,$(sort $(wildcard $(TAPRILL_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(TAPRILL_FLOW)/taprill.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 5000

# The SDC is read again after the tree is built, and ORFS has unset SDC_FILE by then.
export TAPRILL_SDC = $(SDC_FILE)

# floorplan and placement
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(TAPRILL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL    = $(TAPRILL_FLOW)/fastroute.tcl

# Decap cells left out of the fill, because the detailed router does not keep them clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# both corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 5
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1

# The bench prints its own timing, so the flow's per-stage metrics are skipped to save time.
export SKIP_REPORT_METRICS = 1

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in POST_CTS_TCL, with the clocks propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TAPRILL_FLOW)/post_cts.tcl
