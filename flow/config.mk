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
# buffers, and the platform's power ring needs the core margin of 17.5 um it sets. The
# placement density of 0.45, near the utilisation, spreads the cells over the core: at 0.60
# they sat in clusters, and the detailed router took 19 iterations and 6.6 minutes on 2
# threads (496 violations after the first), against 4 iterations and 3.5 minutes at 0.45
# (530 after the first, 10 after the fourth).
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.45

# The kit's Liberty limits fanout to 8, on the clock tree too: leaves of 8 sinks at most,
# and buffers every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair after the tree runs in POST_CTS_TCL, with the SDC read again once the tree
# is built (clocks propagated, port delays as written).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# The platform's tracks miss the cells' grid: Metal1 to Metal5 at 0.48 um in x and 0.42 um
# in y (routing took a third of the time), and the global router's layer adjustments in
# flow/fastroute.tcl (each with its reason there).
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill cells only: the platform's decap cells break the kit's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# The platform's metal fill (OpenROAD's density_fill) over the whole die: the flow's own step
# passes no -area and fills only the core, which left the margin (17.5 um, 22.8 % of the die)
# empty, so USE_FILL stays unset and flow/density_fill.tcl, the flow's hook after that step,
# runs the same command with -area set to the die (less 1.5 um at each side, the reason
# there). With the platform's rules file (its
# fill.json: Metal1 to Metal5 shapes of 2 x 5 um only, 1.2 um apart and 1.0 um from other
# metal) the whole die ended at Metal1 26.7 %, Metal2 16.6 %, Metal3 19.7 %, Metal4 32.2 %,
# below the kit's 35 % (docs/results/flow.md). flow/fill.json is the same file with the
# kit's own filler limits on Metal1 to Metal3 (rules MnFil.a1, a2: 1 to 5 um wide; MnFil.b,
# MnFil.c: 0.42 um to other fill and to drawn metal), 5 um squares and then bars 1 um wide
# along the layer's routes, and on Metal4 and Metal5 squares 1 um apart (0.42 um took them
# past the 60 % maximum in the run of d059e33, over the core alone); TopMetal1 and TopMetal2
# as the platform's. The platform sets its
# file unconditionally after this one, hence `override`. The front end (Activ, GatPoly) is
# filled after the flow by the kit's own filler (flow/run.py).
export POST_DENSITY_FILL_TCL = $(FLOW_DIR)density_fill.tcl
override export FILL_CONFIG = $(FLOW_DIR)fill.json

# Settings that change no result of the flow, only its time (the stages' databases have the
# same hashes with and without them, docs/results/flow.md): no metrics reports between the
# stages (the flow's own timing and area summaries; the sign-off is flow/run.py's), and no
# static IR-drop analysis of the power grid in the final report.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# The detailed router's only seed, fixed.
export OR_SEED = 1
