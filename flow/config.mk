# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the calibrator
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = diaxtal_calibrator
export DESIGN_NICKNAME = diaxtal_calibrator
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/diaxtal_calibrator.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is erased before clock tree synthesis, so the post-CTS script
# finds the constraints under this name.
export DIAXTAL_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit's slow and fast Liberty, timed at once in every step
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# Hold is repaired to 100 ps rather than zero, to leave room for a later
# timer that extracts and reads each corner on its own.
export HOLD_SLACK_MARGIN = 0.1

# Output budgets count from the mean clock arrival, which exists only once
# the tree is built. The stock repair after CTS is skipped, and the post-CTS
# script reads the constraints again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Per-corner slack, violations, cells and power for flow_report.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
