# ==============================================================================
# config.mk   ORFS configuration of the SAR sequencer
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ---- design -------------------------------------------------------------------
export DESIGN_NAME        = sar
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sar.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan ----------------------------------------------------------------
# The core ring on TopMetal1/2 needs the platform's 17.5 um margin on every side,
# and its TopMetal straps (13.6 um offset, 75.6 um pitch) need a core 54 um wide.
# The core is 180 sites by 23 rows, starting on a row boundary.
export DIE_AREA           = 0 0 121.92 122.85
export CORE_AREA          = 17.76 18.90 104.16 105.84
export PLACE_DENSITY      = 0.70
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ---- clock tree ---------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing ------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed as fill after detailed routing are not clean in this
# kit, so only plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- run ----------------------------------------------------------------------
export NUM_CORES          = 2
