export DESIGN_NAME = threshold_search
export DESIGN_NICKNAME = threshold_search
export PLATFORM = ihp-sg13g2

export SEARCH_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(SEARCH_FLOW)/../rtl/threshold_search.sv)
export SDC_FILE = $(SEARCH_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners are timed and repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.50

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree's mean arrival, so the constraints are read again
# after the tree and timing is repaired there. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEARCH_FLOW)/cts.tcl
export SEARCH_SDC = $(SDC_FILE)

# tracks on the cells' own grid
export MAKE_TRACKS = $(SEARCH_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEARCH_FLOW)/fastroute.tcl

# decap cells break rule M1.b, so only fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(SEARCH_FLOW)/report.tcl
