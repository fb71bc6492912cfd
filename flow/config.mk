# Stock sky130hd flow for adc_logic, run by scripts/flow_bench.sh.

LOGIC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT     := $(abspath $(LOGIC_FLOW_DIR)/..)
SC_HD_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/adc_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_FLOW_DIR)/constraint.sdc

# slow and fast library corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Port delays follow the built clock tree, so timing repair waits until the SDC has been read
# again after CTS. SDC_FILE is unset by then, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export LOGIC_SDC              = $(SDC_FILE)
export POST_CTS_TCL           = $(LOGIC_FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(LOGIC_FLOW_DIR)/corner_slack.tcl
