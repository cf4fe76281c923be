# sar_ctrl on ihp-sg13g2

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2
ifndef INTRIP_ROOT
  INTRIP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif

export VERILOG_FILES = $(INTRIP_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(INTRIP_ROOT)/flow/constraint.sdc

# time both kit corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# A dense placement keeps the clock and data wires short, which saves power.
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.75

# The ports are on-chip nets to clock_gen, the DAC drivers and the comparator,
# so they get no port buffers. The resizer still buffers q for its fanout.
export DONT_BUFFER_PORTS = 1

# repair after the tree against the constraints sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(INTRIP_ROOT)/flow/post_cts.tcl
export INTRIP_SDC := $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree of sg13g2_buf_4 without dummy loads. A tree of sg13g2_buf_2 is
# 0.09 ns later at the slow corner, which the decision register's inverted output
# to the P driver cannot spare; no dummy loads, because the clock network draws
# much of the logic's power.
export CTS_BUF_LIST = sg13g2_buf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# tracks on the cells' grid and a matching global route
export MAKE_TRACKS = $(INTRIP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(INTRIP_ROOT)/flow/fastroute.tcl

# filler cells, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two cores and a fixed router seed, so that runs repeat
export NUM_CORES = 2
export OR_SEED = 1
