# Sequencer synthesis: check reported every output undriven

## What failed

The first run of the sequencer's synthesis script stopped in `check -assert` with four problems: READY, ASLEEP, ISO and HDR_OFF were each "used but has no driver". The run was the script run by hand from the project root (`TMPDIR=/tmp KIT=$PDK_ROOT/ihp-sg13g2 SEQ_BUILD=build/seq yosys -c scripts/synth_seq.tcl`).

## Cause

After `dfflibmap` and `abc` the netlist holds only kit cells, and Yosys knew them only as unknown modules with no port directions. `check` then cannot tell that a cell's Y or X pin drives the output net.

## Fix

The script reads the typical Liberty with `read_liberty -lib` before the RTL, so every kit cell is a blackbox with its pin directions. The same check now passes, and `make seq` builds the netlist from source.
