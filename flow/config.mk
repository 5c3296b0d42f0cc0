# Controller through the stock ORFS flow on asap7

export PLATFORM    = asap7
export DESIGN_NAME = strobe_ctrl
export DESIGN_NICKNAME = strobe_ctrl

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/strobe_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis at the slow corner, timing and repair at slow and fast
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# read by the final report alone, for the clock latency at typical
export TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60
