# levelstamp assembler on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = assembler
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/assembler.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ASSEMBLER_SDC := $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Report only what the script reads, not the flow's metrics at every stage
export SKIP_REPORT_METRICS = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# Keep the pins 4 um clear of the core, because a met4 stripe that ends at the core's edge puts
# its met3 via pads within 0.3 um of a side pin on a small die, which only KLayout's DRC sees
export CORE_MARGIN = 4

# Legalisation
# Pad every cell by a site on either side, because abutting cells give the router many clashes
# between their pin accesses, and each pass over them costs nearly as much as routing the block
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Repair after the tree in POST_CTS_TCL, once the ports count from its arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Routing
export MAX_ROUTING_LAYER = met4

# Reuse the access points that global routing found and kept up to date through its repairs,
# because working them out again costs as much as routing this block
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
