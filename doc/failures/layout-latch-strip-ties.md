# Magic's LU.b and the latch strips

This failure is open. The kit deck and our own script pass.

## What failed

Magic's full DRC on sm_array reports 480 areas of N+ farther than 20 um from a substrate tie (LU.b), all on the latch Activ of the bit cells.

## Cause

Magic grows each tie through p-well only. The latch strips of a row pair lie in band D, between the VDDCELL wells of the two rows, and that p-well has no tie of its own. The nearest ties are in band B, at most 2.4 um away in a straight line but on the far side of a VDDCELL well. The kit's KLayout deck and scripts/kitrules.py measure the straight distance.

## Fix

None yet. A tie in band D does not fit beside A2's gate end without a taller cell, and a tie butted to the latch VSS contact would need checking against the pSD rules. The question for the kit is whether LU.b may count a tie across a well.

## Command

The Magic DRC of doc/failures/layout-contact-endcaps.md, on sm_array.
