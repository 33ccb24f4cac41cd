# Write wordline coupled to the row supply

This failure is fixed.

## What failed

In the first extraction each WWL carried 19.3 fF of wiring, 10.1 fF of it to the VDDCELL line of its own row, and each RBL had 9 fF of coupling to the next column's WBL. A write collapses VDDCELL just before WWL rises and restores it while WWL is high, so every edge of one line kicked the other.

## Cause

VDDCELL ran on Metal2 through band C, 0.23 um from WWL over the whole row, and WBL sat 0.41 um from the neighbouring RBL on Metal3.

## Fix

VDDCELL moved to Metal4, reached from the cell's VDDCELL contact and the tap column's well tie by stacked vias, and WBL moved to the middle of its free Metal3 track, 0.81 um from the next RBL. WWL dropped to 13.8 fF with 3.3 fF to VDDCELL, and the WBL to RBL coupling to 5.5 fF.

## Command

    signoff extract signoff/sm_array.toml sm_array

then the capacitors of build/extracted/sm_array.spice summed by net.
