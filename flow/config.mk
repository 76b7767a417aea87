# ==============================================================================
# config.mk : ORFS settings of the phase sequencer
# ==============================================================================
FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = fas_seq
export DESIGN_NICKNAME    = fas_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_FOLDER)/../rtl/fas_seq.sv
export SDC_FILE           = $(FLOW_FOLDER)/fas_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 1

# ---- corners: both repaired, hold with margin ------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05

# ---- floorplan -----------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_FOLDER)/fastroute.tcl

# ---- clock tree: Liberty's fanout limit of 8 binds the leaves -------------------------
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- fill, without decap cells ----------------------------------------------------------
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- each corner's worst slacks, for scripts/flow.tcl ------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corners.tcl
