# ellwake_ctrl flow settings

export DESIGN_NAME = ellwake_ctrl
export PLATFORM = ihp-sg13g2

FLOW_BENCH_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(FLOW_BENCH_DIR)/../..)

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/design/ellwake_ctrl.sv
export SDC_FILE = $(FLOW_BENCH_DIR)/constraint.sdc

# Corners
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# The core is larger than the cells need, because the platform's power grid puts its top-metal
# straps 13.6 um into the core and stops on a narrower one.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so the tracks follow the cells' pitches.
export MAKE_TRACKS = $(FLOW_BENCH_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_BENCH_DIR)/fastroute.tcl

# Fill
# Decap cells are left out, because the flow fills after detailed routing and they are clean only
# when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reports
# The detailed router reports no unrouted nets of its own, so a hook counts them into its metrics.
export POST_DETAIL_ROUTE_TCL = $(FLOW_BENCH_DIR)/unrouted.tcl
