CAL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export DESIGN_NAME = cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(CAL_FLOW)/../rtl/cal.sv)
export SDC_FILE = $(CAL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the platform's sed finds only a literal -period, and this SDC has $period there
export ABC_CLOCK_PERIOD_IN_PS = 976562.5

# floorplan and routing
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CAL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(CAL_FLOW)/fastroute.tcl

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets follow the built tree, so timing repair waits until the SDC is
# read again after it. SDC_FILE is unset by then, so the path has a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_FLOW)/post_cts.tcl
export CAL_SDC = $(SDC_FILE)

# fillers only, because this flow places them after detailed routing, which never checks a decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
