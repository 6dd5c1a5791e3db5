export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT ?= /opt/pdk

export VERILOG_FILES = $(SEQUENCER_HOME)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_HOME)/flow/sequencer.sdc
# SDC_FILE is unset by the time the tree is built; the hook after it reads the SDC under this name
export SEQUENCER_SDC = $(SDC_FILE)

# The flow repairs at both Liberty corners of the kit, and synthesis maps against the slow one.
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_HOME)/flow/post_cts.tcl
# the flow estimates its wires; the figures come from an extraction with 11% more RC at the slow corner
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

export MAKE_TRACKS = $(SEQUENCER_HOME)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_HOME)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
