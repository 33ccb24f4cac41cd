# Initial states on the extracted array

This failure is fixed.

## What failed

Once signoff/smiora.toml gave sm_array its layout, every whole-macro bench stopped at the netlist with ".ic syntax error" after 256 warnings "IC on non-existent node - xdut.xarray.xcell_15_12.qb" (`signoff sim signoff/smiora.toml function --corner ss`).

## Cause

The extracted array is flat, so a cell's Q is the net xcell_R_C_q of sm_array, not the node q of a subcircuit xcell_R_C.

## Fix

scripts/gen_benches.py writes the initial states on the extracted names. The row-slice and margin decks use the bit cell's schematic, where the hierarchical names stay.
