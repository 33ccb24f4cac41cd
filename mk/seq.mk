# Sequencer: synthesis to sg13g2_stdcell and its SPICE netlist

SEQ_BUILD := $(BUILD)/seq
SEQ_CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: seq
all: seq
seq: $(SEQ_BUILD)/sm_seq.spice

$(SEQ_BUILD)/sm_seq.v $(SEQ_BUILD)/sm_seq.json &: rtl/sm_seq.sv rtl/sm_seq_header_drive_sg13g2.v scripts/synth_seq.tcl
	@mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp KIT=$(KIT) SEQ_BUILD=$(SEQ_BUILD) yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl

$(SEQ_BUILD)/sm_seq.spice: $(SEQ_BUILD)/sm_seq.json scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --cells $(SEQ_CELLS) --top sm_seq -o $@
