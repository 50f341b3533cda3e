export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export SEQ_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(SEQ_DIR)/../../rtl/seq.sv
export SDC_FILE = $(SEQ_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, not only the platform's typical one
export CORNERS = slow fast

# core origin on the 0.48 by 0.42 track grid, 18 rows
export DIE_AREA = 0 0 105.6 105.84
export CORE_AREA = 19.2 18.9 86.4 86.94
export PLACE_DENSITY = 0.45

# tracks on the cells' own grid
export MAKE_TRACKS = $(SEQ_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQ_DIR)/fastroute.tcl

# the kit's Liberty allows a fanout of 8, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
export OR_SEED = 1
