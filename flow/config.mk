flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/sar_logic.sv)
export SDC_FILE      = $(flow_dir)sar_logic.sdc

# The stock Verilog front end reads the kit's Liberty cells, the clock gate among them. The
# slang front end does not know the kit's cells.

# corners
# No view reaches 1.71 V or 125 C. ss at 1.60 V and -40 C is the slowest view at or below the
# lowest supply, slower than ss at 1.60 V and 100 C because these cells speed up with heat at
# that supply. ff at 1.95 V and -40 C has the fastest registers at or above the highest supply.
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# clock tree
# About sixty sinks need no clkbuf_16, whose internal power ahead of the clock gate would stay
# on in power-down with CLK running.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# floorplan and repair
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
