export DESIGN_NAME = scan_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(KETRAD_ROOT)/rtl/scan_ctrl.sv
export SDC_FILE      = $(KETRAD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# CORNERS
# The kit's own Liberty is a later revision than the platform's copy, and timing is judged on it.
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# IHP SETTINGS
# The Liberty fanout limit of 8 holds for the clock tree too, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS      = $(KETRAD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(KETRAD_ROOT)/flow/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
