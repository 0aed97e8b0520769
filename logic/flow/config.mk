export DESIGN_NAME = trim_latch
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ALMPI_ROOT)/rtl/trim_latch.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(ALMPI_ROOT)/logic/flow/fold_resets.tcl
export SDC_FILE = $(ALMPI_ROOT)/logic/trim_latch.sdc

# CORNERS
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A 55 um core leaves no room for the platform's TopMetal2 straps (PDN-0185), so the core is
# 85 um inside the platform's 17.5 um ring margin.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.35

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get tracks at the cells'
# pitches (0.48 um in x, 0.42 um in y).
export MAKE_TRACKS = $(ALMPI_ROOT)/logic/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ALMPI_ROOT)/logic/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
