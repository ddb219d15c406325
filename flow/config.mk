export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

CTRL_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/..)

export VERILOG_FILES = $(addprefix $(CTRL_ROOT)/rtl/,ctrl_sync.sv ctrl_reset_sync.sv ctrl_fbcount.sv ctrl_hist.sv ctrl.sv)
export VERILOG_INCLUDE_DIRS = $(CTRL_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)constraint.sdc

# the SDC again after the clock tree, under a name that the later stages keep
export CTRL_SDC = $(CTRL_FLOW_DIR)constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)post_cts.tcl

# slow and fast repaired together; synthesis maps at the typical Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# timing repair on the unplaced netlist stalls for minutes, so the buffers from abc are
# removed instead
export REMOVE_ABC_BUFFERS = 1

# core of 544.32 um square, about 55% used; corners on the 0.48 um sites and 3.78 um rows
export DIE_AREA = 0 0 580.8 582.12
export CORE_AREA = 18.24 18.9 562.56 563.22
export PLACE_DENSITY = 0.65

# tracks on the cells' grid, and routing capacity by layer
export MAKE_TRACKS = $(CTRL_FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)fastroute.tcl

# fanout of 8 on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break the rules beside routed wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
