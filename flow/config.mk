export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/cal_ctrl.sv)
export SDC_FILE = $(DESIGN_DIR)/cal_ctrl.sdc

# CORNERS
# Repair at both extremes, from the PDK's own views of the cells. The platform
# keeps an older copy of them.
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# SYNTHESIS
# A 1 us period leaves wide slack, so map for area.
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Route on tracks that match the cells' grid, with more room for FastRoute.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
# Hold is repaired past zero so that the 5% derate of sign-off still passes.
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# FINISH
# Decap cells placed after routing break the rules, so only fillers go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 2
export OR_SEED = 1
