# THE DESIGN
# Paths count from this file, so the flow runs from any work folder.
FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(DESIGN_CONFIG))))

export DESIGN_NAME = gg_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/gg_cal.sv
export SDC_FILE = $(FLOW_DIR)/gg_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
# The slowest and the fastest hd Liberty; none is at the macro's 1.1 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
