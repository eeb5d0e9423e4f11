# ==============================================================================
# config.mk  OpenROAD flow settings of the test controller
# ==============================================================================

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIBS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = modulator_digital
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/logic/modulator_digital.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/modulator_digital.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# sky130_fd_sc_hd has no 125 C view. The slow corner is ss_100C_1v60 and the
# fast one ff_n40C_1v95, and the flow repairs setup and hold at both.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.10

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 1
