# ---------------------------------------------------------------- flow/config.mk
# Stock OpenROAD flow settings for trx_ctrl

export DESIGN_NAME     = trx_ctrl
export DESIGN_NICKNAME = trx_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MULVIRA_ROOT)/rtl/trx_ctrl.sv
export SDC_FILE           = $(MULVIRA_ROOT)/flow/trx_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The stock flow repairs one corner unless both are listed.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------- floorplan
# IHP's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cell grid, and its decap fill is left out
# because decaps placed before detailed routing came out clean only without.
export MAKE_TRACKS   = $(MULVIRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MULVIRA_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(MULVIRA_ROOT)/flow/corners.tcl
