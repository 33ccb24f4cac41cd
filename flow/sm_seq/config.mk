# sm_seq on ihp-sg13g2 through the stock ORFS flow (run by scripts/seqflow.py)

SEQFLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
SMIORA_ROOT := $(realpath $(SEQFLOW_DIR)/../..)

export DESIGN_NAME = sm_seq
export DESIGN_NICKNAME = sm_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SMIORA_ROOT)/rtl/sm_seq.sv
export SDC_FILE = $(SEQFLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the named state flops: each output gate relies on only one of its inputs
# moving at a clock edge, which an FSM recoding would lose.
export SYNTH_ARGS = -nofsm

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

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(SEQFLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQFLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Decap cells break rule M1.b, so only plain fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
