TUS_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = tus_cal
export DESIGN_NICKNAME = tus_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(abspath $(TUS_FLOW_DIR)/../rtl/tus_cal.sv)
export SDC_FILE      = $(TUS_FLOW_DIR)/tus_cal.sdc
export SYNTH_HDL_FRONTEND = slang
# no generic abc before mapping
export SYNTH_ARGS    = -noabc

# FLOORPLAN
# The power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35     # some 3,100 um^2 of cells
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS    = $(TUS_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL  = $(TUS_FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING
# both corners repaired; hold 100 ps clear for the 5 % derate
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0

# FILL
# Decap cells break M1.b.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
