# Tyrlux control logic on sky130hd, for the stock flow in $(FLOW_HOME)

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tyrlux_control
export DESIGN_NICKNAME = tyrlux_control
export PLATFORM = sky130hd

# Design
COLUMNS ?= 1
export VERILOG_FILES = $(FLOW_DIR)/../rtl/tyrlux_control.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = COLUMNS $(COLUMNS)
export SDC_FILE = $(FLOW_DIR)/tyrlux_control.sdc

# The platform's adder cells turned the schedule decode into chains of half
# adders, which cost 0.2 ns at 1 column and 0.9 ns at 16 columns on the
# half-cycle paths into the falling-edge enables. ABC maps the incrementers
# with the rest of the logic instead.
export ADDER_MAP_FILE :=

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Corners
# The slow corner is the kit's ss view at -40 C and 1.60 V, and the fast one
# its ff view at -40 C and 1.95 V. They are the slowest and fastest views
# around the project's ss_cold and ff_hot corners (1.62 V at 0 C, 1.98 V at 70 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree
# SDC_FILE is unset by the CTS stage, so the hook finds the constraints under
# a name of its own and reads them again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TYRLUX_SDC = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
