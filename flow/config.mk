export DESIGN_NAME = kunra_testreg
export DESIGN_NICKNAME = kunra_testreg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KUNRA_ROOT)/rtl/kunra_testreg.sv
export SDC_FILE = $(KUNRA_ROOT)/flow/kunra_testreg.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# the stock power grid needs a core near 80 um wide for its TopMetal1 straps
export CORE_UTILIZATION = 8
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KUNRA_ROOT)/flow/make_tracks.tcl

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree, Liberty allows a fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(KUNRA_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
