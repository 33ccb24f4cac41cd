# Sequencer through the stock OpenROAD flow, in build/seqflow (NUM_CORES overrides nproc)

SEQFLOW_GDS := $(BUILD)/seqflow/results/ihp-sg13g2/sm_seq/base/6_final.gds

.PHONY: seqflow seqflow-plot
seqflow: seq
	$(PYTHON) scripts/seqflow.py

# The picture in doc/plots, renewed by hand after a flow run
seqflow-plot:
	@test -s $(SEQFLOW_GDS) || { echo "no $(SEQFLOW_GDS): run make seqflow first"; exit 1; }
	klayout -zz -r doc/plots/plot_seqflow.py -rd gds=$(SEQFLOW_GDS) -rd out=doc/plots
