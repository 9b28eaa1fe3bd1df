# VINTAR sequencer on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = vintar_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/vintar_seq.sv
export SDC_FILE      = $(FLOW_DIR)/vintar_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# time both corners, with the Liberty of the 1.2 V domain
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair hold to 50 ps past zero, because the flow times its corners together and sign-off
# times them one at a time.
export HOLD_SLACK_MARGIN = 0.05

# The Liberty limits fanout to 8 on the clock tree too, so leaves take 8 sinks at most and
# the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid on the cells' own pitches
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
