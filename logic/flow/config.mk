LOGIC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(LOGIC_FLOW_DIR)/../trim_sar.sv)
export SDC_FILE = $(LOGIC_FLOW_DIR)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# PINS
# On the east and west edges every rail meets the ring in a via stack through Metal2 to
# Metal5. A pin placed beside one left a spacing error that took the router over two
# minutes to clear, so pins go on the north and south edges only.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CORNERS
# Hold is repaired with 0.1 ns in hand because the repair only estimates the wiring.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The library's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so tracks are laid at the cells' pitches
# (0.48 um across, 0.42 um up), and global routing holds back 30% of every layer.
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# FILL
# Fill goes in after detailed routing, which never sees it, so the decaps with their Metal1
# inside the row are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
