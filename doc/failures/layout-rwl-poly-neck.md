# Poly neck at the RWL contact

This failure is fixed.

## What failed

Magic reported poly narrower than 0.13 um (Gat.a) at the RWL contact of every bit cell.

## Cause

The poly pad under the RWL contact met the gate of E2 only at a corner, through a piece 0.065 um wide.

## Fix

The pad was raised to the top of the poly bridge between E3 and E2, so the two overlap over the bridge's full 0.13 um height. The pad is still 0.07 um from the read strip.

## Command

The Magic DRC of doc/failures/layout-contact-endcaps.md, on sm_array.
