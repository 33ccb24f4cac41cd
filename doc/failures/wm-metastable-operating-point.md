# The write-margin deck started from the cell's metastable point

This failure is fixed.

## What failed

The first version of the wordline write-margin deck started each DC sweep from .nodeset values. At SF 1.08 V -20 C every cell of the drooped row came out with Q and QB near 0.35 V at the first point, and smiora.writetrip refused the sweep ("cell does not start with Q low"). The command was `signoff sim signoff/smiora.toml wm --corner sf --samples 0`.

## Cause

Newton's method did not converge from the nodesets, so ngspice fell back to gmin stepping, which starts from zero and lands a symmetric latch on its metastable point. Raising itl1, gmin and rshunt did not help once the row was drooped or its wordline boosted.

## Fix

One DC sweep of a control source vsw now does both steps. From 0 to 1 it fades a hold current on every cell (1 mS towards its stored value, falling to nothing) while the row sits in its droop; from 1 to 2 it raises the row's WWL. Every point then follows from the one before, and the operating point is taken with every cell held.
