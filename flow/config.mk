# nova-hush controller (rtl/ctrl.sv) on ihp-sg13g2: the ORFS design configuration.
# Run by flow/flow.sh (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk from build/flow),
# which synthesises the controller itself first (flow/ctrl_synth.tcl, the netlist that the ctrl
# bench's hazard check reads) and hands it to ORFS as SYNTH_NETLIST_FILES: ctrl_out is mapped gate
# for gate and the one-cell clock gates ctrl_ckand stay single sg13g2_nor2b_1 cells.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(FLOW_DIR)/../rtl/ctrl.sv
export SYNTH_NETLIST_FILES ?= $(WORK_HOME)/syn/ctrl_net.v
export SDC_FILE            = $(FLOW_DIR)/ctrl.sdc

# Both Liberty corners in every repair (the stock flow repairs one corner otherwise).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repair aims 0.1 ns above zero, setup 0.2 ns: margin for the sign-off extraction's +-11 % RC
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The one-cell clock gates (u_*/u_g, sg13g2_nor2b_1) stay as they are: set_dont_touch before the
# floorplan, released for the clock tree alone (its buffers reconnect the gates' CLK pins) and set
# again after it, before the timing repair that follows the tree (done in POST_CTS_TCL).
export PRE_FLOORPLAN_TCL      = $(FLOW_DIR)/pre_floorplan.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# No buffers on the ports: each output is driven by its decode gate (sg13g2 X1 cells drive the
# 10 fF of flow/ctrl.sdc with ns to spare against the 10 ns budget), and each port buffer cost its
# own switching and internal power at every output edge (0.30 uW of the routed 4.31 uW,
# docs/design-notes.md, Controller power).
export DONT_BUFFER_PORTS = 1

# Floorplan: about 430 cells, 5100 um2 after synthesis; 70 % of a square core (60 % in the first
# cut: the wires drew 0.39 uW of the routed 3.28 uW, docs/design-notes.md, Controller power), the
# platform's margin of 17.5 um for the power ring.
export CORE_UTILIZATION  = 70
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.80

# The clock tree. Liberty's fanout limit of 8 binds the clock nets too. At 4.096 MHz the tree is
# built flat by hand (flow/pre_cts.tcl): each clock net with more than 8 loads gets parallel
# sg13g2_buf_1 of 8 loads at most (CLK: 3, g_e4: 2), and TritonCTS is left no net to build
# (its H-trees, delay buffers and dummy loads drew most of the routed power, docs/design-notes.md).
# The leaf and distance settings stay for TritonCTS's runs if a net is ever given back to it: leaves
# of 8 at most, buffers every 100 um, the smallest buffer, no latency balancing, no dummy loads.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list sg13g2_buf_1 -no_insertion_delay -dont_use_dummy_load -repair_clock_nets

# The platform's tracks miss the cells' grid: pitches 0.48 in x and 0.42 in y on Metal1..Metal5,
# and a global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells (placed before detailed routing they are clean; the platform's list
# has decap_4 and decap_8).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

