#==============================================================================
# config.mk    Stock OpenROAD flow settings for the sequencer
#==============================================================================
SEQ_FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/../..)

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = leybal_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
# Every stage loads the derate here, because the SDC that the flow writes
# between stages drops it.
export PLATFORM_TCL      = $(SEQ_FLOW_DIR)derate.tcl

#------------------------------------------------------------------------------
# Floorplan and placement
#------------------------------------------------------------------------------
# die and core on the 0.48 by 0.42 track grid and the 3.78 row pitch
export DIE_AREA         = 0 0 168.0 168.0
export CORE_AREA        = 18.24 18.9 149.76 147.42
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SEQ_FLOW_DIR)make_tracks.tcl

#------------------------------------------------------------------------------
# Clock tree
#------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)post_cts.tcl
export SEQ_SDC                = $(SDC_FILE)

#------------------------------------------------------------------------------
# Routing and fill
#------------------------------------------------------------------------------
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)fastroute.tcl
# decap cells left out of the fill
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
