# The droop level followed the row's data

This failure is fixed.

## What failed

Three assist candidates were tried in a scratch transient of one row (16 cells, ideal droop select and WWL edges, no mismatch): a PMOS diode to ground, an NMOS diode to ground, and a long always-on PMOS keeper against an NMOS switch. With the whole row writing 0 the droop level fell to 0.01 V to 0.28 V at every corner, and with the row writing 1 it rose to 0.6 V to 1.0 V.

## Cause

Each cell written 0 draws current from VDDCELL through L1 and A2 until it flips, and each cell written 1 pushes current into VDDCELL through A2 and L1 once it has flipped. Sixteen cells move microamps, and an assist that only sinks, or only sources, cannot hold a level against both.

## Fix

sm_rowassist holds the droop with a wide PMOS diode from VDD (MLIFT) against an NMOS diode to ground (MSINK). The two meet near 0.55 V at SS -20 C and near 0.75 V at FF 1.32 V 100 C, and one sources while the other sinks, so the level moves by about 30 mV between a row writing all 0s and all 1s at SS -20 C. MLIFT went from 20 um to 30 um after a mismatch sample at SS -20 C lost two bits of a word that cleared fifteen 1s (row-slice deck, sample 29): the level had sagged to 0.515 V under that load.
