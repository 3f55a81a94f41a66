# ==============================================================================
# config.mk  OpenROAD flow settings for the search logic
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sar.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The stock flow repairs only the corner of LIB_FILES unless CORNERS is given.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# At 30% the detailed router spent over four minutes on one short beside a
# supply stripe, while 20% routes in well under a minute.
export CORE_UTILIZATION = 20
