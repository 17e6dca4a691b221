export DESIGN_NAME = segref_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export VERILOG_FILES = $(PROJECT_DIR)/rtl/segref_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/segref_ctrl.sdc

# The post-CTS hook sources the SDC again, and the flow unsets SDC_FILE by then.
export SEGREF_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock power grid needs about 17 um outside the core for its ring and 54 um of core
# for its TopMetal straps. The core's corner sits on the 0.48 x 0.42 um routing grid.
export DIE_AREA = 0 0 88.32 93.24
export CORE_AREA = 17.28 18.90 71.04 75.60
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Fillers go in after detailed routing. Decap cells are left out because their Metal1
# reaches into the row, where routed wires can run.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
