# Auctra controller flow configuration
# Read by the kit's OpenROAD flow scripts through flow/run.sh, which passes this file as DESIGN_CONFIG.

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
STANDARD_CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design
export DESIGN_NAME = auctra_ctrl
export DESIGN_NICKNAME = auctra_ctrl
export PLATFORM = sky130hd

# Read the SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/auctra_ctrl.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# Time and repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Size the die from the netlist
# The utilisation sets the die, so a few more registers grow it rather than crowd it.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Pad the tie cells before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl

# Run each tool on one thread
export NUM_CORES = 1

# Skip the stage reports
# The final timing and the violation counts come from flow/report.tcl on the routed database.
export SKIP_REPORT_METRICS = 1
