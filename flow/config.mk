export DESIGN_NAME = ladrem_ctrl
export PLATFORM = sky130hd

# Two threads, as the machine's cores are shared
export NUM_CORES = 2

FLOW_DIR := $(dir $(DESIGN_CONFIG))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
# The flow unsets SDC_FILE after the floorplan, so POST_CTS_TCL finds the SDC as LADREM_SDC.
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/ladrem_ctrl.sv $(FLOW_DIR)../rtl/ladrem_transfer.sv)
export VERILOG_INCLUDE_DIRS = $(abspath $(FLOW_DIR)../rtl)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export LADREM_SDC = $(SDC_FILE)

# CORNERS
# At -40 C the ss view is slower than at 100 C and the ff view faster, so both ends are cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# The default 1 um core margin put the grid's via stacks beside the met3 pins.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
