# test_access through the stock OpenROAD flow on sky130hd

export DESIGN_NAME = test_access
export PLATFORM = sky130hd

# Sources
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/test_access.sv
export SDC_FILE = $(FLOW_DIR)/test_access.sdc
export SYNTH_HDL_FRONTEND = slang

# vccd spans 1.62 to 1.98 V. Of the kit's Liberty nearest those ends, ss at -40 C is
# slower than ss at 100 C, and ff at -40 C has the faster flip-flops.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Extraction of the final timing, maximum RC with the slow cells
RC_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RC_RULES = $(RC_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RC_RULES = $(RC_DIR)/rules.openrcx.sky130A.min.calibre

# Die about 50 um square
export CORE_UTILIZATION = 45

export HOLD_SLACK_MARGIN = 0.1

# Tie cell padding
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

export NUM_CORES ?= 4
