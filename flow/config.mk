# canary-therm logic flow

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = canary_therm_ctrl
export DESIGN_NICKNAME = canary_therm_ctrl
export PLATFORM = sky130hd

# Design and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/canary_therm_correction.sv \
                       $(PROJECT_DIR)/rtl/canary_therm_ctrl.sv
export SDC_FILE = $(FLOW_DIR)canary_therm_ctrl.sdc

# Raise the memory limit for the correction
# Yosys reads the correction's case statement over the 10-bit distance as a
# ROM of 1024 by 7 bits, above the default limit of 4096, and then maps it to
# gates. The design holds no RAM.
export SYNTH_MEMORY_MAX_BITS = 8192

# Repair at both corners
# Synthesis keeps the platform's typical Liberty. Placement and the later steps repair
# against the slow and fast views that run_flow.py reports. The slow view (1.60 V,
# 100 C) lies below the die's 1.62 V, and the fast one (1.95 V, -40 C) is the
# nearest to its 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Pad tie cells at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)tie_padding.tcl

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Threads
export NUM_CORES ?= 2
