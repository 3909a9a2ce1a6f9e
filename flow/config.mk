export DESIGN_NAME = offset_counter
export DESIGN_NICKNAME = offset_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COUNTER_ROOT)/logic/offset_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COUNTER_ROOT)/flow/offset_counter.sdc
export COUNTER_SDC = $(SDC_FILE)

# repair against both liberty corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(COUNTER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_ROOT)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
