# ----------------------------------------------------------------------------
# config.mk    Stock OpenROAD flow settings of tx_calibration
# ----------------------------------------------------------------------------

export DESIGN_NAME        = tx_calibration
export DESIGN_NICKNAME    = tx_calibration
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ALTISPAN_ROOT)/rtl/tx_calibration.sv
export SDC_FILE           = $(ALTISPAN_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Timing repair sees only the corners listed here, so both corners of the
# report are given.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6
export MAKE_TRACKS        = $(ALTISPAN_ROOT)/flow/tracks.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock net as well.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays count from the built tree's mean arrival, so the SDC is read
# again once the tree exists and the timing is repaired after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(ALTISPAN_ROOT)/flow/post_cts.tcl
export CALIBRATION_SDC    = $(ALTISPAN_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(ALTISPAN_ROOT)/flow/fastroute.tcl
