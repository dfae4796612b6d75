# Phorvo's SAR sequencer on ihp-sg13g2, for the stock ORFS flow (make -C $FLOW_HOME DESIGN_CONFIG=...)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = seq
export DESIGN_NICKNAME = phorvo_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export VERILOG_TOP_PARAMS = N_W 3
export SDC_FILE = $(FLOW_DIR)/seq.sdc

# corners
# The flow repairs only the corners it loads, so both extremes go in and hold repair keeps a
# margin for the 5% derate that the report applies afterwards.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# clock tree
# The kit's Liberty limits every output to a fanout of 8, which binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# pins
# The ring's via stacks to the rows fill the left and right edges on Metal3, and a pin placed
# beside one held the detailed router for ten extra passes, so every pin goes on the top or
# bottom.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# routing
# The platform's tracks are off the cells' pin grid, so we lay our own, and the global router
# leaves 30% of each layer's tracks to the detailed router.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# The fill goes in after detailed routing, which never saw the decap cells' inner Metal1, so
# the fill holds filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
