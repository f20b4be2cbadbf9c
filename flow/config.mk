export DESIGN_NAME = mazelin_cal
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/mazelin_cal.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# slow and fast corners, as sign-off times them
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.5

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing repair after the tree runs in the hook, once the SDC has been read again
# with the port budgets counted from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export MAZELIN_SDC            = $(SDC_FILE)

export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/tie_padding.tcl
export PRE_CTS_TCL          = $(PROJECT_DIR)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/tie_padding.tcl
