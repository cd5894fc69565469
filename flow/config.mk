FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = penrix_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/penrix_seq.sv
export SDC_FILE = $(FLOW_DIR)/penrix_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the die is sized for the stock power ring and straps, not for the cells
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20.16 22.68 129.6 128.52
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# placement
# spread cells with a free site on either side, because packed cells left
# detailed routing with twice the metal2 spacing repairs and double the time
export PLACE_DENSITY = 0.4
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock tree
# liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# fill comes after detailed routing, where the kit's decap cells are not clean, so
# the list holds filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run time
export NUM_CORES = 2
export SKIP_REPORT_METRICS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
# empty supply lists skip the final stage's IR drop analysis
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
