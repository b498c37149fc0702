export DESIGN_NAME = bazlc_ctrl
export PLATFORM = ihp-sg13g2

export BAZLC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(BAZLC_FLOW)/../rtl/bazlc_ctrl.sv)
export SDC_FILE = $(BAZLC_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# the platform's tracks miss the cells' 0.48 by 0.42 grid and slow detailed routing
export MAKE_TRACKS = $(BAZLC_FLOW)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
