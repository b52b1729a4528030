# SAR through the stock ORFS flow on ihp-sg13g2
SAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAR_ROOT := $(abspath $(SAR_FLOW)/../..)

export DESIGN_NAME = sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR_ROOT)/rtl/sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before CTS, so post_cts.tcl finds the SDC under this name.
export SAR_SDC = $(SAR_FLOW)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The flow repairs hold with both corners in one session, while we time each corner alone.
# The margin covers the difference between the two.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(SAR_FLOW)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(SAR_FLOW)/fastroute.tcl
export OR_SEED = 1

# Decap cells break rule M1.b, so only plain fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
