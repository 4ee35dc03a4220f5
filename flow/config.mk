# ==============================================================================
# config.mk   ORFS design configuration for trim_ctrl
# ==============================================================================

TRIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TRIM_ROOT     := $(patsubst %/,%,$(dir $(TRIM_FLOW_DIR)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = trim_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(TRIM_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE               = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Overrides of the platform
# ------------------------------------------------------------------------------

# The platform's core ring needs a 17.5 um margin that holds no Activ or Metal1,
# and on a block this small that pulls the kit's global density rules under
# their minimums. The grid is ringless and the margin 2 um.
export PDN_TCL                = $(TRIM_FLOW_DIR)/pdn.tcl
export CORE_MARGIN            = 2.0

# At 40 % utilisation Metal2 and Metal3 fell under their density minimums
export CORE_UTILIZATION       = 30

# Hold is repaired with 0.2 ns to spare, because the stock flow times the ports
# from the clock pin while the routed check times them from the mean arrival at
# the registers (constraint.sdc)
export HOLD_SLACK_MARGIN      = 0.2

# Metal fill is off by default, and the kit's density rules need it
export USE_FILL               = 1

# The platform's fill.json draws 5 by 2 um shapes 1.2 um apart, which leaves
# Metal2 to Metal5 and TopMetal1 under the kit's minimum densities on a block
# this small. flow/fill.json adds smaller shapes, packed closer, within the
# kit's filler rules. The platform sets FILL_CONFIG with = and not ?=, so only
# an override reaches it.
override export FILL_CONFIG   = $(TRIM_FLOW_DIR)/fill.json
