# ORFS configuration of the calibration logic cal_ctrl on sky130hd (make flow, from the project root:
# make -C $FLOW_HOME DESIGN_CONFIG=<root>/layout/cal_ctrl/config.mk WORK_HOME=<root>/build/flow).
# SCRPWL_ROOT is the project root, passed by the project's Makefile.
export SCRPWL_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SCRPWL_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE      = $(SCRPWL_ROOT)/layout/cal_ctrl/constraint.sdc

# About 200 cells (51 flip-flops): a small core at 35 % leaves room for 38 pins and hold buffers.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Two timing corners, repaired together: the specification's slow (ss, 1.62 V, -40 C) and fast
# (ff, 1.98 V, 85 C) corners, by the nearest Liberty views of the kit.
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Hold repaired to 0.1 ns beyond zero, so the reported hold slack keeps a margin after routing.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0
