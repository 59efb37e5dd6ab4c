# Population counter flow
export DESIGN_NAME = hopjit_popcount
export DESIGN_NICKNAME = hopjit_popcount
export PLATFORM = ihp-sg13g2

COUNTER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(COUNTER_FLOW)/../rtl/hopjit_popcount.sv)
export SDC_FILE = $(COUNTER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock SDC_FILE is gone by the time POST_CTS_TCL runs, so the path travels under this name.
export COUNTER_SDC = $(COUNTER_FLOW)/constraint.sdc

# Corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Clock tree
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_FLOW)/post_cts.tcl

# Routing
export MAKE_TRACKS = $(COUNTER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_FLOW)/fastroute.tcl

# Decap cells in the fill break the routed layout, so only plain fillers go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
