# Wake-up logic on ihp-sg13g2

export DESIGN_NAME = wake_top
export DESIGN_NICKNAME = wake_top
export PLATFORM = ihp-sg13g2

# Two threads and a fixed seed on the shared machine
export NUM_CORES = 2
export OR_SEED = 1

# Sources and constraints
export RUSTLE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(RUSTLE_ROOT)/rtl/wake_ctrl.sv $(RUSTLE_ROOT)/rtl/wake_corr.sv $(RUSTLE_ROOT)/rtl/wake_top.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RUSTLE_ROOT)/flow/constraint.sdc

# Corners
# The kit's Liberty is characterised at 1.08 V, 125 C and 1.32 V, -40 C,
# not at the receiver's 0.9 to 1.1 V, so the slack is not given at the
# macro's own supply.
export LOAD_ADDITIONAL_FILES = 0
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(RUSTLE_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(RUSTLE_ROOT)/flow/fastroute.tcl

# Fill cells, without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
