TRIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = iref_trim
export PLATFORM    = sky130hd

export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/iref_trim.sv
export SDC_FILE      = $(TRIM_FLOW_DIR)/iref_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair sees both libraries, so hold is fixed where it is tightest. At 1.60 V the slow cells are
# slower cold than hot, so the slow corner is ss at -40 C.
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5
