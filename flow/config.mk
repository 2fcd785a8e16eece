# pecarry_ctrl through the stock flow on sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pecarry_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pecarry_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/pecarry_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners signoff uses
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
