FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# the logic block, dt_cal or dt_temp (flow/run.sh sets it)
FLOW_BLOCK ?= dt_cal

export DESIGN_NAME = $(FLOW_BLOCK)
export DESIGN_NICKNAME = $(FLOW_BLOCK)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/$(FLOW_BLOCK).sv
export SDC_FILE = $(FLOW_DIR)/$(FLOW_BLOCK).sdc

# floorplan
export CORE_UTILIZATION = 30
# room between the power ring and the pins on the die edge
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.6

# both library corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the library's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
ifeq ($(FLOW_BLOCK),dt_temp)
# dt_temp's 71 flops give an H-tree of 16 leaf buffers, which hang on the root buffer alone unless
# every segment is buffered. Small buffers do at 320 kHz, and keep the tree's leakage down.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 10 -buf_list {sg13g2_buf_2 sg13g2_buf_4} -root_buf sg13g2_buf_4
endif

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill goes in after detailed routing, so only cells with nothing but the rails: the decap
# cells' Metal1 would meet the routes unchecked
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
