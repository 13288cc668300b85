# Stock OpenROAD flow settings for cal_search on sky130_fd_sc_hd

export DESIGN_NAME = cal_search
export PLATFORM    = sky130hd

LOGIC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES      = $(LOGIC_DIR)/cal_search.sv
export SDC_FILE           = $(LOGIC_DIR)/flow/cal_search.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The platform carries only the typical Liberty. The slow and fast views come from the kit, and
# both are pessimistic for our 1.7 V supply floor (1.60 V at 100 C, 1.95 V at -40 C).
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins
# Our own timing adds a 5% derate that the flow does not see, so hold is repaired with margin.
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.2

# floorplan, core on the unithd grid
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 70.72

# tie cell padding, sourced ahead of every step that legalises
PADDING_TCL := $(LOGIC_DIR)/flow/padding.tcl
export PRE_RESIZE_TCL                   = $(PADDING_TCL)
export PRE_DETAIL_PLACE_TCL             = $(PADDING_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PADDING_TCL)
export PRE_CTS_TCL                      = $(PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL             = $(PADDING_TCL)
export PRE_DETAIL_ROUTE_TCL             = $(PADDING_TCL)
