# korq_ctrl on sky130hd: ORFS design configuration
FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KORQ_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = korq_ctrl
export PLATFORM = sky130hd

# Two threads on a shared machine; the same count keeps routing repeatable
export NUM_CORES = 2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KORQ_ROOT)/rtl/korq_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)constraint.sdc
# ABC takes the period in ps; the flow would read ns from the SDC
export ABC_CLOCK_PERIOD_IN_PS = 125000

# Repair both sign-off corners, not the typical one alone
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: about 30 flip-flops in a small square core
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Pad the tie cell before every legalisation (padding.tcl)
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)padding.tcl
