# config.mk - surf-clock's logic (rtl/, top surfclock_logic) through the kit's stock OpenROAD
# flow (ORFS) on IHP SG13G2: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# (flow/flow.sh runs it and reads the figures). Traps and settings from signoff's notes on
# closing a stock flow ("closing: tool traps between a stock flow and sign-off").
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_SRC)/../rtl)

export DESIGN_NAME     = surfclock_logic
export DESIGN_NICKNAME = surfclock_logic
export PLATFORM        = ihp-sg13g2

# SystemVerilog as written (int parameters, always_ff, logic): the slang frontend, every file
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc

# the stock flow repairs one corner unless given both: slow (1.08 V, 125 C) for setup, fast
# (1.32 V, -40 C) for hold, each with its own Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 50 ps beyond zero: the flow's last estimate came within 25 ps of a
# one-corner extracted timing on a small block, so the margin covers that difference
export HOLD_SLACK_MARGIN = 0.05
# the timing repair after the clock tree stays the flow's own (no SKIP_CTS_REPAIR_TIMING and
# POST_CTS_TCL): constraint.sdc counts the port budgets from the ref_clk pin, not from the
# tree's mean arrival, so the constraints need not be read again once the tree is built

# floorplan: about 1200 cells from synthesis (18,800 um2); 60 % of a square core holds them
# with the tree and the hold buffers (68 % at the end) and routes clean in under two minutes;
# 45 % routed 20 % faster on a die 27 % larger. The ring of the platform's power grid takes the
# 17.5 um margin around the core
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.72

# the platform's routing tracks miss the cells' pin grid: 0.48 um in x and 0.42 um in y on
# Metal1 to Metal5 (the site is 0.48 x 3.78 um; the cells' pins sit on that grid), with which
# the notes on closing saw routing take a third of the time
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
# global routing on Metal2 to Metal5 with a layer adjustment of 0.3 in place of the platform's
# 0.05, the notes' setting beside those tracks: a third of each layer is left for the
# detailed router
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# the Liberty's fanout limit of 8 holds on the clock tree too: clusters of 8 sinks at most,
# and buffers every 100 um from the root (the notes found 50 to 200 to serve)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# filler only: the platform's list adds sg13g2_decap_4 and _8, which the notes on closing
# keep out of the fill (the flow places fill after detailed routing)
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# one fixed seed for the detailed router, so that a run repeats
export OR_SEED = 1
