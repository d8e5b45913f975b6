# ============================================================================
# config.mk  --  ORFS settings of the decoder on ihp-sg13g2
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/decoder.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core margin holds the platform's power ring, so the die is the
# 60 um core plus 17.5 um on each side. The platform's TopMetal1 straps need
# a core of about 54 um, less and pdngen stops (PDN-0185).
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60

# The platform's Metal1 to Metal5 tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# The port budgets count from the registers' mean clock arrival, which exists
# only once the tree is built, so repair runs after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export DECODER_SDC            = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# fillers only, without the platform's decap cells
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
