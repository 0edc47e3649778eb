# dac_logic in the stock flow, platform ihp-sg13g2
export CAPTAP_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export CAPTAP_ROOT := $(abspath $(CAPTAP_FLOW)/..)

export DESIGN_NAME = dac_logic
export DESIGN_NICKNAME = dac_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CAPTAP_ROOT)/rtl/dac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CAPTAP_FLOW)/constraint.sdc

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1

# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock arguments, less the latency balancing across the controller's clock
# gate. Balancing hangs three delay buffers and a tree of its own on the free
# clock's eight registers, which run after calibration and cost 3 uW of the
# logic's 23 uW. The only data crossing into the gated clock is the static held
# line, so the skew costs no more than its hold buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(CAPTAP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CAPTAP_FLOW)/fastroute.tcl

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The timing repair after the tree runs in our own hook, which needs the SDC's
# path under a name that the flow does not unset.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAPTAP_FLOW)/post_cts.tcl
export CAPTAP_SDC = $(SDC_FILE)
