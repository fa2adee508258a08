# OpenROAD-flow-scripts configuration of the sleep controller on sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_ctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/rx_ctl.sv
export SDC_FILE = $(FLOW_DIR)rx_ctl.sdc
export SYNTH_HDL_FRONTEND = slang

# sign-off's own corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold is repaired with 0.1 ns to spare, because the flow's estimate differs a little from the
# routed SPEF read one corner at a time
export HOLD_SLACK_MARGIN = 0.1

# a fixed core of about 44 um square, wider than the 27.2 um pitch of the met5 straps, holds the
# cells at under 50 % utilisation
export DIE_AREA = 0 0 60 60
export CORE_AREA = 8 8 52 52
export PLACE_DENSITY = 0.5

export OR_SEED = 1

# conb_1 padding at every legalisation
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)conb_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)conb_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)conb_padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)conb_padding.tcl
