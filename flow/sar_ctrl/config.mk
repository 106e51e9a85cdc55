# sar_ctrl through the stock OpenROAD flow (ORFS) on ihp-sg13g2; run by tools/flow.py.
FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(realpath $(FLOW_DIR)/../../rtl/sar_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# read again after the clock tree, when SDC_FILE is no longer set
export SAR_CTRL_SDC = $(SDC_FILE)

# Both Liberty corners are timed and repaired, not only the platform's typical one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# 32 registers: a small core, still wide enough for the platform's ring and stripes.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid; these follow the technology LEF's pitches.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired once the tree is built, against port budgets that follow it (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Fillers without decaps, placed before detailed routing so that the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl

# Worst slack at each corner after the final stage, read by tools/flow.py.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slacks.tcl
