# Range controller in the stock flow

RANGE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = range_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RANGE_FLOW)/../rtl/range_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RANGE_FLOW)/range_ctrl.sdc

# repair against the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The stock power grid needs a die of about 100 um. The core corners sit on
# the 0.48 um site and the 3.78 um row grid.
export DIE_AREA = 0 0 100.8 100.8
export CORE_AREA = 20.16 22.68 80.16 83.16
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route on the cells' grid
export MAKE_TRACKS = $(RANGE_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(RANGE_FLOW)/fastroute.tcl

# fill with filler cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
