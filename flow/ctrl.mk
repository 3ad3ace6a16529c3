# ----------------------------------------------------------------------------
# ctrl.mk  controller design configuration for the stock flow
# ----------------------------------------------------------------------------

CTRL_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))..)

# ============================================================================
# Design
# ============================================================================
export PLATFORM           = asap7
export DESIGN_NAME        = mazclk_ctrl
export DESIGN_NICKNAME    = mazclk_ctrl
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(CTRL_ROOT)/rtl/*.sv))
export SDC_FILE           = $(CTRL_ROOT)/flow/mazclk_ctrl.sdc

# The SDC defines its periods through variables, which the flow's own period
# scan cannot read, so the target is given here as the fastest clock's.
export ABC_CLOCK_PERIOD_IN_PS = 529

# Area mapping gives the cal_clk counter a faster carry chain than the speed
# script does, and 4% fewer cells.
export ABC_AREA = 1

# ============================================================================
# Corners
# ============================================================================
# The platform defaults to the fast corner, so synthesis is pointed at the
# slow one, and every later step times and repairs both.
export CORNER       = WC
export CORNERS      = WC BC
export WC_LIB_FILES = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Low-threshold cells beside the regular ones, so that repair can swap the
# cal_clk counter's chain onto them.
export ASAP7_USE_VT = RVT LVT

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# ============================================================================
# Floorplan
# ============================================================================
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
