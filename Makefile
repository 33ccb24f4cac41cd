# Smiora build: xschem netlists, the array netlist, the sequencer netlist, tests and sign-off

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
BUILD := build

LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAF_CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists test signoff clean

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

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/smiora.toml

clean:
	rm -rf $(BUILD)

# Regular SPICE levels, typed out by a script; signoff compares them with the committed copies
GENERATED := $(addprefix $(BUILD)/spice/,sm_array.spice sm_rowdec.spice sm_ctrl.spice smiora.spice)
all: $(GENERATED)
$(GENERATED) &: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py $(BUILD)/spice

# Refresh the committed copies after changing the script
spice: $(GENERATED)
	cp $(GENERATED) spice/
