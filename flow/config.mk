# Control logic on sg13g2_stdcell through ORFS. flow/flow.py sets FLOW_DIR, PROJECT_ROOT and RUN_PLATFORM
# (the run-time copies of the platform's track and routing scripts under build/flow).
export DESIGN_NAME = control
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/control.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65

# repair at both corners
# A hold margin of 0.1 ns left 0.07 ns at the fast corner once derated; 0.25 ns leaves about 0.2 ns
# for sign-off's own parasitics, at the cost of about 100 more hold buffers.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.25

# The platform's tracks miss the cells' 0.48 by 0.42 um grid, so run-time copies of its track and
# global routing scripts put Metal1 to Metal5 on that grid, with a layer adjustment of 0.3.
export MAKE_TRACKS   = $(RUN_PLATFORM)/make_tracks.tcl
export FASTROUTE_TCL = $(RUN_PLATFORM)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers only: the kit's decap cells are clean only when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
