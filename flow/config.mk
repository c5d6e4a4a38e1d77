export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# SOURCES
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Run folder, away from the flow scripts and the source tree
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# yosys-abc hangs on a long TMPDIR when TERM is unset or dumb.
export TMPDIR = /tmp

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The core sits on the site and row grid (0.48 by 3.78 um), so the floorplan does not shrink it below
# 100 um. The power ring takes 16.5 um of the margin of at least 20 um.
export DIE_AREA = 0 0 145.44 147.42
export CORE_AREA = 20.16 22.68 125.28 124.74
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty allows a fanout of 8, on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid, and a lighter layer adjustment, cut routing time by two thirds.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILLERS
# The platform's list adds decap cells, which are left out here.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
