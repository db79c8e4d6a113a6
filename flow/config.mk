# ORFS design configuration of the correction logic, run from a copy under build/flow/

export DESIGN_NAME = viepipe_hdc
export DESIGN_NICKNAME = viepipe_hdc
export PLATFORM = ihp-sg13g2

RUN_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export VERILOG_FILES = $(sort $(wildcard $(RUN_DIR)rtl/*.sv))
export SDC_FILE = $(RUN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# One free site beside every cell cuts the router's pin access from about 110 to 12 s of CPU.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The Liberty fanout limit of 8 binds the clock tree too, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS = $(RUN_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(RUN_DIR)fastroute.tcl

# Decap cells are left out of the fill to keep the detailed route clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed of the detailed router
export OR_SEED = 1
