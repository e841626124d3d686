# ============================================================================
# config.mk    ORFS settings for the calibration logic
# ============================================================================

# Paths count from this file, so the flow can run in any work folder.
HABRAD_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
HABRAD_ROOT     := $(abspath $(HABRAD_FLOW_DIR)..)
HABRAD_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = habrad_cal
export DESIGN_NICKNAME = habrad_cal
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(HABRAD_ROOT)/rtl/habrad_cal.sv
export SDC_FILE        = $(HABRAD_FLOW_DIR)constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(HABRAD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(HABRAD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
