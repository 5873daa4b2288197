export DESIGN_NAME = letvo_cal
export DESIGN_NICKNAME = letvo_cal
export PLATFORM = ihp-sg13g2

LETVO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LETVO_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(LETVO_FLOW)/../rtl/letvo_cal.sv
export SDC_FILE = $(LETVO_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LETVO_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LETVO_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LETVO_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the kit's Liberty allows a fanout of 8, clock nets included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree starts at the gate's output, named by pre_cts.tcl, so clk drives the gate alone
# directly. Buffers ahead of the gate keep toggling after calibration, and one
# sg13g2_buf_4 there draws about 3.7 uA at 100 MHz.
export PRE_CTS_TCL = $(LETVO_FLOW)/pre_cts.tcl
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk \
	-distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)

# Tracks on the cells' grid (0.48 um across, 0.42 um up) on Metal1 to Metal5, and a
# lighter layer adjustment, since the platform's own tracks miss the pins and slow routing.
export MAKE_TRACKS = $(LETVO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LETVO_FLOW)/fastroute.tcl

export NUM_CORES = 2
