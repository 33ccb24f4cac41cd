# Tap column vias on a shared rail

This failure is fixed.

## What failed

In sm_array, Magic reported 90 Via1 and 90 Via2 spacing errors (under 0.21 um), all in the tap columns on the VDD and latch VSS rails.

## Cause

Those rails lie on the boundary between a row and its flipped neighbour. The tap cell put its strap vias 0.05 um inside its own half of the rail, so the flipped copy placed another via 0.10 um away.

## Fix

The vias sit 0.25 um off the row boundary, on a widened piece of rail in the tap cell, so the two copies are 0.50 um apart.

## Command

The Magic DRC of doc/failures/layout-contact-endcaps.md, on sm_array.
