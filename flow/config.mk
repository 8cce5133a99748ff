# ==============================================================================
# config.mk  stock-flow settings of jabram_bist on sky130hd
# ==============================================================================

JABRAM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
HD_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = jabram_bist
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(JABRAM_ROOT)/rtl/jabram_bist.sv
export SDC_FILE           = $(JABRAM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

# The macro runs down to 1.5 V and the hd library has no 1.5 V view, so the
# slow corner takes the next view below it rather than the 1.60 V one.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
