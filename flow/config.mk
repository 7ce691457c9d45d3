# Decimator on the kit's OpenROAD flow

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = athlix_sinc3
export DESIGN_NICKNAME = athlix_sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/athlix_sinc3.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# Synthesis
export SYNTH_ARGS = -noabc

# Corners, from the kit's own Liberty. The platform's copies are an older revision with
# other tables.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Clock tree, held to Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing. The platform's FASTROUTE_TCL is emptied so that the flow applies the layer
# adjustment below to Metal2 to Metal5.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Filler cells, without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Cores
export NUM_CORES = 4
