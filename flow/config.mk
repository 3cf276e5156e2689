export DESIGN_NAME = tap_ctrl
export PLATFORM = ihp-sg13g2

export DESIGN_DIR = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/tap_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# core on the site and row grid
export DIE_AREA = 0 0 100.8 102.06
export CORE_AREA = 16.8 18.9 84.0 83.16
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's own tracks miss the cell grid, so the run writes these two
# files into its work folder before the flow starts
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# fillers go in after detailed routing, so the decap cells, whose metal the
# router never saw, are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export DETAILED_ROUTE_END_ITERATION = 30
