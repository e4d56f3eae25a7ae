FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ensora_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/ensora_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
# The clock tree stage unsets SDC_FILE, so the hook after the tree reads the constraints under this name.
export FLOW_CONSTRAINTS = $(SDC_FILE)

# Corners
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40

# Repair after the tree
# Timing is repaired in the hook, after the constraints are read again, so that the port budgets count
# from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl

# Tie cell padding
# A conb_1 beside some cells breaks the kit's npc.2 rule, so it is padded in each stage that legalises.
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCES)/padding.tcl
export PRE_CTS_TCL = $(FLOW_SOURCES)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCES)/padding.tcl
