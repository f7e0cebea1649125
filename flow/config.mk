# ORFS configuration of pll_ctrl on asap7

export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

DESIGN_DIR := $(dir $(DESIGN_CONFIG))

export VERILOG_FILES      = $(DESIGN_DIR)pll_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair and timing at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# hold is repaired with some margin, because the final timing adds a 5 % derate
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20
