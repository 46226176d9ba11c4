# conv_ctrl on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = conv_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/conv_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the clock tree, so the repair after it finds the SDC here
export CONSTRAINT_SDC = $(SDC_FILE)

# Keep out every low-power and probe cell, as synthesis does
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Adders go to ABC with the rest of the logic. The kit's full and half adder cells make a
# ripple chain, about 0.4 ns a bit at ss_n40C_1v60, which the ring counter cannot afford.
export ADDER_MAP_FILE =

# ABC takes the fast corner's ring period, not the 10 ns of clk_ref
export ABC_CLOCK_PERIOD_IN_PS = 1090

# Floorplan and placement
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.70
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_driver.tcl

# Timing repair after the clock tree, with the port constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
