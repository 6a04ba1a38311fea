export DESIGN_NAME = pilqa_ctrl
export DESIGN_NICKNAME = pilqa_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PILQA_ROOT := $(abspath $(FLOW_DIR)/..)

# the testbench's file list also orders the rtl, so the two cannot drift apart
export VERILOG_FILES = $(addprefix $(PILQA_ROOT)/,$(filter rtl/%,$(shell cat $(PILQA_ROOT)/tb/tb.f)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# abc hangs where TMPDIR is long
export TMPDIR = /tmp
# signoff sets OMP_NUM_THREADS to the one core that it gives the bench, and nproc follows it
export NUM_CORES := $(shell nproc)

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# the global route step has already found every pin's access points, and finding them again costs about
# three CPU-minutes
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1

# no fill and no IR drop analysis, since nothing judges them
export USE_FILL = 0
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
