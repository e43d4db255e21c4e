export DESIGN_NAME = modulator_logic
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_search.sv \
                      $(FLOW_DIR)/../rtl/chop_divider.sv \
                      $(FLOW_DIR)/../rtl/sinc3.sv \
                      $(FLOW_DIR)/../rtl/modulator_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# repair at both corners, as sign-off judges each alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, which routes in a third of the time
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break the kit's rules, so only plain fillers are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
