FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_DIR := $(abspath $(FLOW_DIR)/../logic)

export DESIGN_NAME = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang

# the package first, since every module imports it
export VERILOG_FILES = $(LOGIC_DIR)/lane_pkg.sv $(filter-out $(LOGIC_DIR)/lane_pkg.sv,$(sort $(wildcard $(LOGIC_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export LANE_SDC_FILE = $(SDC_FILE)

# repair against both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan
# about 4,300 cells and 71,000 um2 after synthesis, with room for the tree and hold buffers
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# pins on the upper and lower edges only, because every row's power vias to the ring sit on
# the left and right edges, on the pins' tracks
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree
# the Liberty's fanout limit of 8 binds the tree's leaves, and the root needs buffers along it
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
# the platform's tracks miss the cells' grid, so these follow it
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
