# conv_ctrl on sky130hd through the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = conv_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/conv_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow looks for a literal period in the SDC and finds only a variable
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Corners
# The supply is 1.62 to 1.98 V over -20 to 85 C. The slow view is ss at
# 1.60 V and -40 C, below the lowest supply and temperature, and slower
# than ss at 1.60 V and 100 C (temperature inversion at low supply). The
# fast view is ff at 1.95 V and -40 C. No view goes higher than 1.95 V, so
# the last 30 mV up to 1.98 V is left to the 5% derate. Its flip-flops
# switch 3 to 6% sooner than those of ff at 1.95 V and 100 C, and hold
# depends on them most.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
