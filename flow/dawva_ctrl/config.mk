# ORFS configuration of dawva_ctrl on ihp-sg13g2
#
# Paths count from the repository root, where scripts/run_flow.sh runs make.

export DESIGN_NAME = dawva_ctrl
export DESIGN_NICKNAME = dawva_ctrl
export PLATFORM = ihp-sg13g2

export CTRL_FLOW_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = rtl/dawva_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)constraint.sdc

# Repair timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put routing tracks on the cells' grid
export MAKE_TRACKS = $(CTRL_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)fastroute.tcl

# Fill with filler cells only, since decap cells leak in power-down
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report the worst slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)corner_slack.tcl
