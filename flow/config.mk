export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/cal_fsm.sv)
export SDC_FILE = $(FLOW_DIR)/cal_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# With the adder map, the count's ripple chain missed DIV8 at the slow corner.
# Wrapped operators give a prefix incrementer that the flow swaps on timing,
# and they need the hierarchical database.
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CORNERS
# At 1.60 V the cold library is the slower one, and at 1.95 V the faster one.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Repair runs after the tree in POST_CTS_TCL, which reads the SDC again under
# CAL_FSM_SDC because SDC_FILE is unset by then.
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CAL_FSM_SDC = $(SDC_FILE)

# RUN
export OR_SEED = 42
export NUM_CORES = 2
export TMPDIR = /tmp
