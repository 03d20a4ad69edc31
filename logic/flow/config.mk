export DESIGN_NAME = itaro_test
export PLATFORM = sky130hd

ITARO_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ITARO_ROOT := $(abspath $(ITARO_FLOW_DIR)/../..)
ITARO_KIT_LIB = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(ITARO_ROOT)/rtl/itaro_test.sv
export SDC_FILE = $(ITARO_FLOW_DIR)/constraint.sdc
export ITARO_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 2500

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ITARO_KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ITARO_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair
export TNS_END_PERCENT = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# the tree is built first, then timing is repaired against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ITARO_FLOW_DIR)/post_cts.tcl
export PRE_FLOORPLAN_TCL = $(ITARO_FLOW_DIR)/keep_ref_clk.tcl
