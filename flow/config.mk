export DESIGN_NAME = quorx_ready
export PLATFORM    = ihp-sg13g2

QUORX_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
QUORX_ROOT  := $(patsubst %/,%,$(dir $(QUORX_FLOW)))

export VERILOG_FILES = $(QUORX_ROOT)/rtl/quorx_ready.sv
export SDC_FILE      = $(QUORX_FLOW)/quorx_ready.sdc

# CORNERS
# Every repair step times both corners, so a fix at one cannot break the other.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock grid places its TopMetal straps 13.6 um into the core and needs 40 um beyond that
# (PDN-0185 below 53.6 um), so the core is 60 um square inside the platform's 17.5 um margin.
export DIE_AREA         = 0 0 95 95
export CORE_AREA        = 17.5 17.5 77.5 77.5
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(QUORX_FLOW)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(QUORX_FLOW)/fastroute.tcl

# Decap cells carry Metal1 inside the row, and fill goes in after the router has finished, so a
# decap could land on a routed Metal1 wire. Only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(QUORX_FLOW)/corner_reports.tcl
