export DESIGN_NAME = alpzet_bist
export PLATFORM = ihp-sg13g2

export BIST_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(BIST_FLOW)/../rtl/alpzet_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BIST_FLOW)/alpzet_bist.sdc

# sdc_file is unset after synthesis
export BIST_SDC = $(SDC_FILE)

# both corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export MAKE_TRACKS = $(BIST_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_FLOW)/fastroute.tcl

# liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_FLOW)/post_cts.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
