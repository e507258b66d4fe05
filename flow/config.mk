export DESIGN_NAME = fl_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQFLOW_INPUTS)/fl_seq.sv
export SDC_FILE = $(SEQFLOW_INPUTS)/fl_seq.sdc
export SEQFLOW_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 100000

# mapped for area, because the 100 ns period leaves slack to spare and the helper-data passes tripled the logic
export ABC_AREA = 1

# a 150 um core holds the sequencer at about 60 % utilisation once timing repair has added its buffers
export DIE_AREA = 0 0 190 190
export CORE_AREA = 20 20 170 170
export PLACE_DENSITY = 0.6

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
