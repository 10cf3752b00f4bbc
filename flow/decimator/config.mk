DECIMATOR_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(DECIMATOR_FLOW)/../..)
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = noovar_decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/noovar_decimator.sv
export SDC_FILE = $(DECIMATOR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC's speed script sizes for the typical Liberty, where every path meets, and its popcount came out about 0.4 ns
# deeper at the slow corner than the area script's
export ABC_AREA = 1

# repair at both liberty corners, synthesis at typical
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# the banks' clock delays kept through the flow
export PRE_FLOORPLAN_TCL = $(DECIMATOR_FLOW)/dont_touch.tcl
export PRE_CTS_TCL = $(DECIMATOR_FLOW)/cts_release.tcl
export POST_CTS_TCL = $(DECIMATOR_FLOW)/dont_touch.tcl

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(DECIMATOR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DECIMATOR_FLOW)/fastroute.tcl

# The liberty fanout limit of 8 binds the clock tree too. With 100 um between buffers each root drove 16 leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# a leaf drives eight flops at most, and the platform's sg13g2_buf_16 there took a third of the power
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# The banks' clock is delayed on purpose. Latency balancing would delay the rest of clk by as much and push the
# outputs past their delay, so the tree is built without it.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list {$(CTS_BUF_LIST)} -no_insertion_delay

# decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
