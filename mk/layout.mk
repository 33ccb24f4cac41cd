# Array core: Magic draws the bit cell, precharge and tap columns and tiles sm_array into GDS

LAYOUT_BUILD := $(BUILD)/layout
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

# The kit-rule script, its tests and the picture find the kit through PDK_ROOT
export PDK_ROOT

.PHONY: layout layout-plot
all: layout
layout: $(LAYOUT_BUILD)/sm_array.gds

# Magic exits 0 after most script errors, so the log is searched and the GDS must exist
$(LAYOUT_BUILD)/sm_array.gds: scripts/draw_array.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_BUILD)/draw.log 2>&1 < /dev/null
	@! grep -n "^Error\|invalid command\|can't read\|Unknown" $(LAYOUT_BUILD)/draw.log
	@test -s $@ || { echo "Magic wrote no $@ (see $(LAYOUT_BUILD)/draw.log)"; exit 1; }

# The picture in doc/plots, renewed by hand after a layout change
layout-plot: $(LAYOUT_BUILD)/sm_array.gds
	klayout -zz -r doc/plots/plot_array.py -rd gds=$< -rd out=doc/plots
