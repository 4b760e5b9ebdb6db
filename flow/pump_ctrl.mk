PUMP_CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PUMP_CTRL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = pump_ctrl

export VERILOG_FILES = $(abspath $(PUMP_CTRL_FLOW)/../rtl/pump_ctrl.sv)
export SDC_FILE = $(PUMP_CTRL_FLOW)/pump_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# a fixed 50 um core, because the platform's met4 straps do not fit the
# 24 um core that a utilization target gives
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.6

# repair at both timing corners, synthesis stays on the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PUMP_CTRL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PUMP_CTRL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
