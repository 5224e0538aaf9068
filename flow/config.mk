# ORFS design configuration of trim_logic on sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_logic
export DESIGN_NICKNAME = trim_logic
export PLATFORM = sky130hd

# The flow places and routes the netlist that the column simulates, so its own synthesis is skipped.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/trim_logic.gl.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# repair at both ends of the column's supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
