# Sequencer testbench and reset test in Icarus, and the model's long record outside CI

.PHONY: seqbench model-record

seqbench: seq
	$(PYTHON) scripts/seqbench.py

# 10,000 random accesses with power-downs between them (doc/model-record.md)
model-record:
	$(PYTHON) scripts/seqbench.py --record
