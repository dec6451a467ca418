# iresclk_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME,
# platform ihp-sg13g2). flow/run.py calls
#     make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder>
# and judges what it leaves. Settings that differ from the platform's, each with its reason:
export DESIGN_NAME     = iresclk_ctrl
export DESIGN_NICKNAME = iresclk_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)..)

# The logic is SystemVerilog (always_ff, logic, typed parameters): Yosys's built-in read_slang.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)iresclk_ctrl.sdc
# the SDC again after the clock tree (POST_CTS_TCL): the flow unsets SDC_FILE by then
export IRESCLK_SDC   = $(FLOW_DIR)iresclk_ctrl.sdc

# Repair at both of the kit's Liberty corners (1.08 V 125 C and 1.32 V -40 C), not only the
# typical one that the flow repairs by default: sign-off times the routed logic at both.
export CORNERS = slow fast
# Hold repaired to a margin of 50 ps and setup to 100 ps, so that the routed wires (the
# repairs see estimated ones) do not take a path below zero after the last repair.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: about 1,600 cells after synthesis; 40 % utilisation leaves room for hold
# buffers, and the platform's power ring needs the core margin of 17.5 um it sets.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The kit's Liberty limits fanout to 8, on the clock tree too: leaves of 8 sinks at most,
# and buffers every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair after the tree runs in POST_CTS_TCL, with the SDC read again once the tree
# is built (clocks propagated, port delays as written).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# The platform's tracks miss the cells' grid: Metal1 to Metal5 at 0.48 um in x and 0.42 um
# in y, and a global-routing layer adjustment of 0.3 (routing took a third of the time).
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill cells only: the platform's decap cells break the kit's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The detailed router's only seed, fixed.
export OR_SEED = 1
