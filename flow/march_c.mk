FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = march_c
export DESIGN_NICKNAME = march_c
export PLATFORM = ihp-sg13g2

# DESIGN
export VERILOG_FILES = $(PROJECT_DIR)/rtl/march_c.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/march_c.sdc
export MARCH_C_SDC = $(SDC_FILE)
export MARCH_C_FLOW_DIR = $(FLOW_DIR)
export ABC_CLOCK_PERIOD_IN_PS = 5000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_MARGIN = 17.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves and its root.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fill cells, without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
