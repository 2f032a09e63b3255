export SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/..)
SEQ_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = hinlog_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SEQ_ROOT)/rtl/hinlog_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SEQ_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME = $(SEQ_ROOT)/build/flow
export NUM_CORES = 2
export OR_SEED = 7

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# FLOORPLAN
# The power ring needs a core of at least 100 um with 20 um of die around it.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl
# Decap cells break rule M1.b of the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
