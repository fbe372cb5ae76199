# MOLT SAR flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = molt_sar
export PLATFORM = ihp-sg13g2

# Design sources
export VERILOG_FILES = $(FLOW_DIR)/../rtl/molt_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Kit Liberty
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Floorplan
# The power ring needs a core of at least 100 um and 20 um of margin. The
# core's corners lie on the site and row grid, so none of it is snapped off.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20.16 22.68 124.8 124.74

# Routing grid
# The platform's tracks miss the cells' pin grid, which slows detailed routing.
# With FASTROUTE_TCL empty, the floorplan step sets the layer adjustment below.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Finish without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 0

# Limit the run
export DETAILED_ROUTE_END_ITERATION = 30
export NUM_CORES = 2
