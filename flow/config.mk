export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = lunaquad_control
export DESIGN_NICKNAME = lunaquad_control

LUNAQUAD_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LUNAQUAD_ROOT := $(abspath $(LUNAQUAD_FLOW_DIR)/..)

# SOURCES AND CONSTRAINTS
export VERILOG_FILES = $(sort $(wildcard $(LUNAQUAD_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LUNAQUAD_FLOW_DIR)constraint.sdc

# ABC aims at the faster clock, fb
export ABC_CLOCK_PERIOD_IN_PS = 3300

# CORNERS
# Timing repair sees both corners: setup at slow, hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# The die is 20 um beyond the core on every side to hold the power ring
export CORE_AREA = 20 20 320 320
export DIE_AREA  = 0 0 340 340
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(LUNAQUAD_FLOW_DIR)make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(LUNAQUAD_FLOW_DIR)fastroute.tcl
export OR_SEED = 42

# Fill without the decap cells that the platform adds to its list
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
