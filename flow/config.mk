FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
STANDARD_CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = popmix_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/popmix_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/popmix_cal.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the platform appends its own list after this file. The GDS of clkdlybuf4s15_1 carries licon.8a
# errors that Magic finds and the router does not, and buffer_ports picks it for the ports
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.50

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
