# Stock ORFS flow for the state machine, IHP SG13G2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = duty_cycle_fsm
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/duty_cycle_fsm.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan. At a placement density of 0.65 the detailed router began with 387
# violations and took 390 CPU-seconds to clear them; at 0.5 it takes 150, with the same
# slack and area.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5

# Both corners are repaired, with hold margin for the derate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS  = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
