# ============================================================================
# flow/dac_code/config.mk : stock flow settings for the code register
# ============================================================================

DAC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DAC_ROOT     := $(abspath $(DAC_FLOW_DIR)/../..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = droq_dac_code
export DESIGN_NICKNAME = dac_code
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DAC_ROOT)/rtl/droq_dac_code.sv
export SDC_FILE      = $(DAC_FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Both lie at -40 C, the coldest Liberty, which is the slower side at 1.60 V
# and the faster one for the flip-flops at 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.10

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.40
export PLACE_DENSITY = 0.40
