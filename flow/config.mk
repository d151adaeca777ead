FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export PLATFORM = sky130hd
export DESIGN_NAME = sar_logic
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# The flow reads the period for ABC from the SDC text and cannot follow its Tcl
# variables, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 125000

# CORNERS
# Slow is ss at 1.60 V and -40 C, because the kit's flip-flops are slower there
# than at 100 C. Fast is ff at 1.95 V and -40 C, the highest supply in the kit.
# Synthesis keeps the platform's typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80

# REPAIR AND ROUTE
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 42

export NUM_CORES = 1
