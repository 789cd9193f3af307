# synth_ctrl on sky130hd, for the stock flow in $(FLOW_HOME)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = synth_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/synth_ctrl.sdc

# The post-CTS script sources the SDC again, and SDC_FILE is unset by then.
export SYNTH_CTRL_SDC = $(SDC_FILE)

# both corners repaired, as signoff times them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# The kit's full adders chain into ripple carries of about 0.85 ns a bit at
# the slow corner, so adders are left to Yosys and abc.
export ADDER_MAP_FILE :=
