# Capture logic (rtl/sdm_capture.sv) through the stock OpenROAD flow on ihp-sg13g2.
# Run it with `python3 flow/run.py` from the project root. The script starts make in its run
# folder (build/flow, or $SIGNOFF_DIR/flow), writes the Tcl hooks named below into hooks/ there,
# and then times the routed block at the slow and the fast corner one at a time.

export DESIGN_NAME = sdm_capture
export PLATFORM    = ihp-sg13g2

# Sources count from this file, hooks from the run folder
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
HOOKS    := hooks

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sdm_capture.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before POST_CTS_TCL, which reads the SDC again
export CAPTURE_SDC = $(SDC_FILE)

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(HOOKS)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds for the clock buffers too, so a leaf drives at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# The stock repair after the tree is skipped. POST_CTS_TCL repairs instead, once the port delays
# count from the built tree's mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HOOKS)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# Routing
export FASTROUTE_TCL        = $(HOOKS)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(HOOKS)/fill.tcl

# Fillers are placed before detailed routing, and decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
