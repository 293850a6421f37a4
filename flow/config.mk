# ============================================================================
# config.mk    ORFS configuration of the wake-up sequencer
# ============================================================================
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

# design
export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)../rtl/seq.sv
export SDC_FILE           = $(FLOW_DIR)seq.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock power ring needs a core of 100 um or more, 20 um inside the
# die. Both corners sit on the site grid (0.48 um by 3.78 um) so that the
# tracks below meet the cells' pins.
export DIE_AREA      = 0 0 141.12 147.42
export CORE_AREA     = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.6

# routing
# The platform's tracks miss the cells' grid; these follow the site.
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# Fill cells only; the decap cells leak and break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# run
export NUM_CORES = 2
export OR_SEED   = 42
