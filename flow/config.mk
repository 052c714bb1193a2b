# lna_ctrl through the stock OpenROAD flow on IHP SG13G2 (1.2 V).
# Run from the project's root with flow/ctrl_flow.sh, which calls
#   make -C $FLOW_HOME DESIGN_CONFIG=<root>/flow/config.mk finish
# Paths count from this file, so the flow reads rtl/lna_ctrl.sv of the tree
# it lives in, and writes everything under that tree's build/flow/.

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT     := $(patsubst %/,%,$(dir $(CTRL_FLOW_DIR)))

export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = ihp-sg13g2

# All of the flow's output (logs, objects, reports, results) under
# build/flow/: the flow sets LOG_DIR, OBJECTS_DIR, REPORTS_DIR and
# RESULTS_DIR from WORK_HOME, and ignores them if given on their own.
export WORK_HOME = $(CTRL_ROOT)/build/flow

export VERILOG_FILES = $(CTRL_ROOT)/rtl/lna_ctrl.sv
export SDC_FILE      = $(CTRL_FLOW_DIR)/constraint.sdc
# SystemVerilog through Yosys's built-in slang front end.
export SYNTH_HDL_FRONTEND = slang

# Liberty: the kit's own views (libs.ref), not the platform's older copies.
# Synthesis maps on the slow corner, where setup binds; the flow then repairs
# and reports both corners (slow for setup, fast for hold).
CTRL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# Floorplan: a few dozen registers. 30 % of the core at the start (the
# buffers of timing repair and the clock tree bring it near 37 %) leaves the
# router room. The core margin is the platform's: it holds the power ring.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Pins on the top and bottom edges only (Metal2). On the left and right
# edges the power ring's via stacks, Metal1 rails to TopMetal1, stand on
# every row 1-6 um inside the die, and a Metal3 pin beside one left the
# detailed router a spacing violation that took it 19 iterations to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Routing tracks on the cells' grid, and the global router's layer
# adjustment (both files say why).
export MAKE_TRACKS   = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# Clock tree: the kit's Liberty limits every net to a fanout of 8, the
# clock's too, so leaves take at most 8 sinks, and the root's wires get a
# buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair: hold repaired to 0.1 ns above zero, at every corner; all
# failing endpoints worked on.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Fillers only: the kit's decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
