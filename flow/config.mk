# gailad_cal through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2), run by
# flow/run.sh in build/flow/ (never committed). Routed; repaired and timed at the slow
# (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with the SDC's 5 % derate.

export DESIGN_NAME     = gailad_cal
export DESIGN_NICKNAME = gailad_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GAILAD_ROOT)/rtl/gailad_cal.sv
export SDC_FILE      = $(GAILAD_ROOT)/flow/gailad_cal.sdc
export SYNTH_HIERARCHICAL = 0

# both corners in one session, so repair sees setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# about 120 cells: a fixed die, since the platform's power ring wants a core of 100 um or more
# placed 20 um inside the die
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# tracks on the cells' grid and a lighter global-route adjustment, written by flow/run.sh
export MAKE_TRACKS   = $(FLOW_RUN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_RUN_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells alone: the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export NUM_CORES ?= 2
export OR_SEED = 1
