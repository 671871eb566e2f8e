# eis_seq on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = eis_seq
export DESIGN_NICKNAME = eis_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/eis_seq.sv
export SDC_FILE = $(FLOW_DIR)/eis_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both ends of the kit's range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree behind the clock gate only
# Buffers on clk ahead of the gate would toggle through power-down and draw several
# microamps, so clk drives the latch and the AND directly.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gclk \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)
export HOLD_SLACK_MARGIN = 0.1

# Leave the ports unbuffered
# Every cell leaks about 20 nA or more at ff and 125 C, and the power-down current counts
# them all. The ports reach only the macro's own inverters and the chip's next cells.
export DONT_BUFFER_PORTS = 1

# Tracks on the cells' grid, and lighter global routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
