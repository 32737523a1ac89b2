FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = logpv_sequencer
export DESIGN_NICKNAME = logpv_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/logpv_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# post_cts.tcl sources the constraints again once the tree is built, and SDC_FILE is unset by then
export LOGPV_SDC = $(FLOW_DESIGN_DIR)/constraint.sdc

# the flow repairs both corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FLOW_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a sparse core routes clean in fewer router passes, which matters more here than area
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# the last met4 strap sits at the core edge, and pins within a micron of it broke met3 spacing
export CORE_MARGIN = 4
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
