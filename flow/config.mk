BOULT_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# DESIGN
export DESIGN_NAME = boult_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(BOULT_FLOW_DIR)/../rtl/boult_ctrl.sv)
export SDC_FILE = $(BOULT_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export MAKE_TRACKS = $(BOULT_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BOULT_FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty limits every driver to a fanout of 8, the clock buffers included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# One buffer type halves the tree builder's characterisation time.
export CTS_BUF_LIST = sg13g2_buf_8

# FINISH
# The platform's decap cells are left out of the fill, since placed after detailed routing they are
# not DRC clean. USE_FILL stays off, so there is no metal fill either.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# THREADS
export NUM_CORES = 2
