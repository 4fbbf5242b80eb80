# band_cal on IHP SG13G2 through the kit's stock OpenROAD-flow-scripts flow.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=logic/flow/config.mk   (run.sh does this)
# Every output goes under build/flow/ of the project.

FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_SRC)/../..)
export WORK_HOME    := $(PROJECT_ROOT)/build/flow

export DESIGN_NAME     = band_cal
export DESIGN_NICKNAME = band_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/logic/rtl/band_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/band_cal.sdc

# Timing at the kit's slow and fast corners (its own Liberty, revision 0.1.4), repaired at
# both; synthesis maps against the slow one, where the 750 MHz counter is tight.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# 160 um square: the platform's power ring needs a core of 100 um or more, 20 um inside
# the die; the block is 140 cells, about 2,600 um2.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree: leaf clusters of 8, root buffers
# every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold is repaired at the fast corner with some margin over sign-off's zero.
export HOLD_SLACK_MARGIN = 0.05

# Tracks on the cells' 0.48 x 0.42 um grid, a lighter global-route adjustment.
export MAKE_TRACKS  = $(FLOW_SRC)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
