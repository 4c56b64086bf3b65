# Reuna controller on sky130hd

export DESIGN_NAME = reuna_ctrl
export DESIGN_NICKNAME = reuna_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/reuna_ctrl.sdc

# Let ABC map the adders
# The kit's full-adder cells give ripple chains that miss 12.8 ns at the slow
# corner in the count window, so the stock adder map is turned off.
export ADDER_MAP_FILE :=

# Slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair margins
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Share the machine with other jobs
export NUM_CORES = 2
