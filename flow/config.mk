# LEMCAS logic on ihp-sg13g2

# Design
export DESIGN_NAME ?= lemcas_logic
export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(LEMCAS_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(LEMCAS_ROOT)/flow/lemcas.sdc
export LEMCAS_SDC = $(SDC_FILE)

# Repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100

# Floorplan, with a free site beside every cell for pin access, which
# keeps the detailed router within the CI budget
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Leaves and root of the clock tree within Liberty's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Time the ports against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LEMCAS_ROOT)/flow/post_cts.tcl

# Route on the cells' grid
export MAKE_TRACKS = $(LEMCAS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LEMCAS_ROOT)/flow/fastroute.tcl

# Fill without decap cells, which break the rules once routed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
