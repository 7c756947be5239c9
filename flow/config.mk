export DESIGN_NAME = mintx_mod
export PLATFORM    = ihp-sg13g2

PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))..)
STDCELL_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(PROJECT_HOME)/rtl/mintx_mod.sv
export SDC_FILE      = $(PROJECT_HOME)/flow/constraint.sdc

# SDC_FILE is unset by the time the tree is built
export MINTX_SDC_FILE = $(SDC_FILE)

# Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
# A smaller core stops the stock power grid, whose TopMetal1 straps need 40 um plus their offset (PDN-0185).
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100

# routing grid
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the site pitches.
export MAKE_TRACKS   = $(PROJECT_HOME)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_HOME)/flow/fastroute.tcl

# ports
# data and pol drive mintx_edge next to the block, so their register and latch drive the pins
# without a port buffer, which would add about 0.13 ns at slow to both.
export BUFFER_PORTS_ARGS = -inputs

# clock tree
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_HOME)/flow/post_cts.tcl

# fill
# Decap cells are left out of the fill list, which keeps detailed routing clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
