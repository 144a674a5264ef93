export DESIGN_NAME = bq_counter
export PLATFORM = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/bq_counter.sv)
export SDC_FILE = $(FLOW_SOURCE)/bq_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
