FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

# design
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis
# The count subtraction heads the longest path, so the platform's full-adder chain is dropped for Yosys's
# lookahead adders. ABC maps with the typical library, so its target is the slow period scaled to typical.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 5000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# slack at each corner on the extracted final layout
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

export NUM_CORES = 2
