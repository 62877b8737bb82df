# Trim register on the stock ORFS flow, ihp-sg13g2
TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_ROOT := $(abspath $(TRIM_FLOW_DIR)/../..)

export DESIGN_NAME = labhar_trim
export DESIGN_NICKNAME = labhar_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_ROOT)/rtl/labhar_trim.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# floorplan
# The core leaves room for the platform's TopMetal rings and one stripe pair.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.4

# timing at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The Liberty fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cell grid, so every signal layer gets the site's pitches.
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# Decap cells can break Metal1 spacing (M1.b), so only plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
