export SEQ_FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
export SEQ_ROOT := $(realpath $(SEQ_FLOW_DIR)/..)

export DESIGN_NAME = ps_pmseq
export DESIGN_NICKNAME = ps_pmseq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/ps_pmseq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SEQ_SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# small fixed die, core inside the supply ring
export DIE_AREA = 0 0 95.52 95.76
export CORE_AREA = 17.76 17.64 77.76 78.12
export PLACE_DENSITY = 0.35
export NUM_CORES = 2

# the clock pin must drive the clock gate alone
export DONT_BUFFER_PORTS = 1

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(SEQ_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
