# OpenROAD-flow-scripts configuration of the test controller (offset_search) on sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = offset_search
export DESIGN_NICKNAME = offset_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/offset_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# slow and fast corners, both repaired and both reported
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 90 cells in a 60 um square die, 40% of the core, with two power stripes each way
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# slack of each corner alone, after the stock final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
