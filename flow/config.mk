# Correlator flow settings

export DESIGN_NAME = correlator
export PLATFORM    = ihp-sg13g2

export FLOW_ROOT := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_ROOT)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/correlator.sv
export VERILOG_TOP_PARAMS = ADDRESS_BITS 8
export SDC_FILE = $(FLOW_ROOT)/correlator.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export MAKE_TRACKS = $(FLOW_ROOT)/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaves take at most
# eight sinks and the root gets buffers along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl

# figures for sign-off
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/figures.tcl
