export DESIGN_NAME = fl_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQFLOW_INPUTS)/fl_seq.sv
export SDC_FILE = $(SEQFLOW_INPUTS)/fl_seq.sdc
export SEQFLOW_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 100000

# a 110 um core, the smallest that the kit's power ring fits
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the constraints are read again once the tree is built, so that port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQFLOW_INPUTS)/post_cts.tcl

export MAKE_TRACKS = $(SEQFLOW_INPUTS)/tracks.tcl
export FASTROUTE_TCL = $(SEQFLOW_INPUTS)/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
