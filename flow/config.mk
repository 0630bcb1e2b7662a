PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc

# The default frontend refuses the return statement in the code saturation function.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both ends of the supply range, so every repair sees the slow setup and the fast hold case.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1
