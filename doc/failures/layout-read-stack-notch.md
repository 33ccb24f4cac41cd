# Activ notch beside E4

This failure is fixed.

## What failed

Magic's DRC reported Act.c (Activ must reach 0.23 um beyond a gate) on the drain side of E4 in every bit cell.

## Cause

E3 is 0.3 um wide and E2 and E4 are 0.4 um, so the read strip narrows around E3. The step in the Activ edge was 0.11 um from E4's gate, inside the 0.23 um that the kit measures along the gate's whole width.

## Fix

The node X between E4 and E3 was lengthened from 0.18 um to 0.30 um, so the step is 0.23 um from E4. E3, E1, E2 and the RBL contact moved 0.12 um along the row, and the cell kept its 2.64 um pitch.

## Command

The Magic DRC of doc/failures/layout-contact-endcaps.md, on sm_bitcell.
