FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = kispdh_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kispdh_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
# read_slang is built into this Yosys, and ORFS calls it when the front end is set to slang
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both supply ends of vddd are repaired, not only the typical library that the flow loads by default.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is larger than the logic needs, because the platform's ring and TopMetal stripes need about 100 um.
export DIE_AREA  = 0 0 135.36 137.34
export CORE_AREA = 17.28 17.64 118.08 119.70
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock too, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 17
