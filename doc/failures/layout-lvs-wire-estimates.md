# LVS refuses the wire estimates

This failure is fixed.

## What failed

`signoff run signoff/sm_array.toml` failed lvs with "the schematic holds ideal elements, which can't be drawn: xcell_0_0/XCQ, xcell_0_0/XCQB, xcell_0_1/XCQ, xcell_0_1/XCQB, xcell_0_2/XCQ and 587 more".

## Cause

signoff's LVS counts the kit's cparasitic as an ideal element. The committed netlists carried 80 of them in sm_array (xcw_*, the estimated line loads) and two in every bit cell (CQ and CQB, the Q and QB estimates in the cell's schematic).

## Fix

scripts/gen_netlists.py no longer writes the xcw_* loads of the array, and CQ and CQB left the cell's schematic, so the committed netlists hold only devices that are drawn. LVS now matches them uniquely, every size included.

## Command

    signoff run signoff/sm_array.toml
