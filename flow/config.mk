LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = dzcal
export DESIGN_NICKNAME = dzcal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/dzcal.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 125000

# Synthesis keeps Yosys's own Verilog frontend. The slang frontend folds each latch's reset
# into its gate, which puts a NAND of clock and reset ahead of the latch, and the clock-gating
# check on that NAND fails whenever the reset is released.

# FLOORPLAN
# The stock power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 144 148
export CORE_AREA = 20.16 22.68 123.84 124.74
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# TIMING REPAIR
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 1.0

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
# Fill goes in before detailed routing so that the router sees it, and decaps stay out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_FLOW_DIR)/fill.tcl
export OR_SEED = 7
