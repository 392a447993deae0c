# =============================================================================
# config.mk  --  OpenROAD flow settings for the sequencer
# =============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME        = arccap_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/arccap_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# slang defines SYNTHESIS, which selects the kit's clock gate in the RTL
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners

# The kit has no Liberty at 1.7 V or 1.9 V, so slow is taken at 1.6 V and
# fast at 1.95 V. Fast is cold because ff at -40 C has the least hold slack.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# ---------------------------------------------------------------- repair

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
