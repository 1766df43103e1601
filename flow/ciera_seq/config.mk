# Sequencer on sky130hd, for the stock OpenROAD flow in $(FLOW_HOME)

CIERA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
CIERA_FLOW := $(CIERA_ROOT)/flow/ciera_seq
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ciera_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(CIERA_ROOT)/rtl/ciera_seq.sv
export SDC_FILE = $(CIERA_FLOW)/constraint.sdc

# Small cells leak less in power-down, and 5 ns leaves plenty of slack
export ABC_AREA = 1

# Timing corners
# ff_n40C_1v95 has the shorter hold paths of the two fast views (both timed by flow/measure.tcl)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.7

# The kept cells and the CLK net stay as drawn in the RTL
export PRE_FLOORPLAN_TCL = $(CIERA_FLOW)/keep.tcl
export DONT_BUFFER_PORTS = 1

# Clock tree
# A dummy load on the tree has no net on its output, and the final report's layout images stop at it.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
