flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(flow_dir)/../rtl/*.sv))
export SDC_FILE = $(flow_dir)/pll_ctrl.sdc
# abc targets the fastest clock (q4)
export ABC_CLOCK_PERIOD_IN_PS = 5000

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold is repaired 50 ps past zero, since routing and extraction move it afterwards
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42

# worst slack at each corner
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_report.tcl
