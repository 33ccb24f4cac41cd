# sm_seq on ihp-sg13g2 through the stock ORFS flow (run by scripts/seqflow.py)

SEQFLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
SMIORA_ROOT := $(realpath $(SEQFLOW_DIR)/../..)

export DESIGN_NAME = sm_seq
export DESIGN_NICKNAME = sm_seq
export PLATFORM = ihp-sg13g2

export SDC_FILE = $(SEQFLOW_DIR)/constraint.sdc

# The flow starts from our own synthesis (make seq), the netlist that smiora simulates,
# where HDR_OFF has its gate and driver sized for the macro's load
export SYNTH_NETLIST_FILES = $(SMIORA_ROOT)/build/seq/sm_seq.v

# Outputs leave the block from the synthesised drivers, which are never resized
export BUFFER_PORTS_ARGS = -inputs
export PRE_FLOORPLAN_TCL = $(SEQFLOW_DIR)/keep_drivers.tcl

# Repair at both corners, with some hold margin for the 5 % derate at sign-off
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is set by size rather than by utilisation: the platform's grid puts
# its TopMetal stripes 75.6 um apart, and a 60 um core holds one of each.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8. No dummy loads: their open outputs would
# stand out as drivers without parasitics in the slack report.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -distance_between_buffers 100 -dont_use_dummy_load

# Routing
export MAKE_TRACKS = $(SEQFLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQFLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Decap cells break rule M1.b, so only plain fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
