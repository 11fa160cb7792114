# Control logic on sg13g2_stdcell through ORFS. flow/flow.py sets FLOW_DIR, PROJECT_ROOT and RUN_PLATFORM
# (the run-time copies of the platform's track and routing scripts under build/flow).
export DESIGN_NAME = control
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/control.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The die is set by the 130-odd pins along its edge rather than by the cells, so the core is
# given room and a low density.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The platform's tracks miss the cells' 0.48 by 0.42 um grid, and its layer adjustment leaves the
# global router too little margin; both run-time copies fix that.
export MAKE_TRACKS   = $(RUN_PLATFORM)/make_tracks.tcl
export FASTROUTE_TCL = $(RUN_PLATFORM)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers only: the kit's decap cells are clean only when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
