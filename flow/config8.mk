export DESIGN_NAME = core_logic8
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/decimator8.sv $(DESIGN_DIR)/../rtl/rctune.sv $(DESIGN_DIR)/../rtl/core_logic8.sv
export SDC_FILE = $(DESIGN_DIR)/core_logic8.sdc

# the stock flow repairs one corner unless it is given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 42

# the stock port buffer here is a delay cell, which costs half a nanosecond on the late inputs
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export SETUP_SLACK_MARGIN = 0.1
