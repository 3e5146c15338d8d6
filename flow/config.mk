export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KIMBP_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(KIMBP_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# the flow repairs both corners, each with its own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The stock grid's ring and TopMetal straps need a core of more than 54 um.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired once the tree is built, with the SDC read again and its clocks propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KIMBP_ROOT)/flow/post_cts.tcl

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(KIMBP_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(KIMBP_ROOT)/flow/fastroute.tcl

# no decap cells in the fill, which comes after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
