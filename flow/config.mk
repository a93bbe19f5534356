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
# IHP's power ring needs a core of at least 100 um, 20 um inside the die. The
# core corners are put on the 0.48 um site and 3.78 um row grid, because the
# floorplan otherwise snaps them inwards to under 100 um.
export DIE_AREA      = 0 0 141 145
export CORE_AREA     = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.65

# ---------------------------------------------------------------- tracks and fill
# The platform's tracks miss the cell grid, which slows routing threefold.
export MAKE_TRACKS   = $(MULVIRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MULVIRA_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(MULVIRA_ROOT)/flow/corners.tcl
