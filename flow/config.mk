# ------------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow settings of the test sequencer
# ------------------------------------------------------------------------------

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)
PDK_LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME     = gq_sequencer
export DESIGN_NICKNAME = gq_sequencer
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/gq_sequencer.sv
export SDC_FILE        = $(FLOW_CONFIG_DIR)/constraint.sdc

# corners repaired by the flow
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(PDK_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.45

export NUM_CORES = 2
