# Sequencer on the ihp-sg13g2 platform of OpenROAD-flow-scripts
export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/sequencer.sv)
export SDC_FILE      = $(DESIGN_DIR)/sequencer.sdc

# Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan. The platform's power grid needs a core at least 53.6 um wide for its TopMetal1 straps,
# so the core is 60.48 um square (126 sites by 16 rows), far larger than the cells need.
export DIE_AREA      = 0 0 96.0 98.28
export CORE_AREA     = 17.76 18.9 78.24 79.38
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl

# Clock tree. Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.05

# Routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fillers without the platform's decap cells, placed ahead of detailed routing so that the router
# sees them
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

# worst slack of each corner, for benches/flow.py
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
