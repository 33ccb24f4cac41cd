# Smiora build: xschem netlists, the array netlist, the sequencer netlist, tests and sign-off

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
BUILD := build

LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAF_CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists test function signoff clean deps spice benches pdcur-settled retention-settle wake-late seqload

all: netlists

# Block fragments (sequencer, array) add their own targets to all
include $(wildcard mk/*.mk)

netlists: $(LEAF_NETLISTS)

# xschem needs a ~/.xschem of its own, and an in-memory undo store when several start at once
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $(notdir $<)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Python packages that the measurement scripts import
deps: $(BUILD)/deps.stamp
$(BUILD)/deps.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: deps
	$(PYTHON) -m pytest -q tests

# The main job: the whole macro writes, reads, sleeps and wakes at the typical corner
function: all deps
	signoff sim signoff/smiora.toml function --corner tt

signoff: all deps
	signoff run signoff/smiora.toml

# Settled power-down current at ff, recorded outside CI (doc/records.md)
pdcur-settled: all deps
	signoff sim signoff/records/outside_ci.toml pdcur_settled --corner ff

# Retention level settling from the footer's release, at ff and ss, recorded outside CI (doc/records.md)
retention-settle: all deps
	signoff sim signoff/records/outside_ci.toml retention_settle --corner ff,ss

# The loads on the sequencer's HDR_OFF and ISO0 at every corner, recorded outside CI (doc/records.md)
seqload: all deps
	signoff sim signoff/records/outside_ci.toml seqload --corner tt,ss,ff,fs,sf

clean:
	rm -rf $(BUILD)

# Regular SPICE levels, typed out by a script; signoff compares them with the committed copies
GENERATED := $(addprefix $(BUILD)/spice/,sm_array.spice sm_rowdec.spice sm_ctrl.spice smiora.spice smiora_split.spice)
all: $(GENERATED)
$(GENERATED) &: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py $(BUILD)/spice

# Refresh the committed copies after changing the script
spice: $(GENERATED)
	cp $(GENERATED) spice/

# Whole-macro benches, typed out by a script; signoff compares them with the committed copies
GENERATED_BENCHES := function access wake power pdcur ratio pdcur_settled wake_late waves wake_waves
BENCH_DECKS := $(GENERATED_BENCHES:%=$(BUILD)/benches/%.sp)
all: $(BENCH_DECKS)
$(BENCH_DECKS) &: scripts/gen_benches.py scripts/gen_netlists.py
	$(PYTHON) scripts/gen_benches.py $(BUILD)/benches $(GENERATED_BENCHES)

# Row-slice decks, typed out by their own script; signoff compares them with the committed copies
SLICE_NAMES := wslice wstress wwake
SLICE_DECK := $(SLICE_NAMES:%=$(BUILD)/benches/%.sp)
all: $(SLICE_DECK)
$(SLICE_DECK) &: scripts/gen_slice.py
	$(PYTHON) scripts/gen_slice.py $(BUILD)/benches $(SLICE_NAMES)

benches: $(BENCH_DECKS) $(SLICE_DECK)
	cp $(BENCH_DECKS) $(SLICE_DECK) benches/

# Wake-up with SLEEP falling just after a falling edge, recorded outside CI
wake-late: all deps
	signoff sim signoff/records/outside_ci.toml wake_late --corner ss
