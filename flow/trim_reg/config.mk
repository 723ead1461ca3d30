TRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_reg
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(TRIM_FLOW)/../../rtl/trim_reg.sv)
export SDC_FILE      = $(TRIM_FLOW)/constraint.sdc

# FLOORPLAN
# The stock ring needs 16.5 um outside the core, and its TopMetal1 straps
# need a core over 54 um wide.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 20 20 90 90

# TIMING
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid and slow the router.
export MAKE_TRACKS   = $(TRIM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(TRIM_FLOW)/corners.tcl
