# VDDP was short of 0.95 VDD when ISO fell

This failure is fixed.

## What failed

After the boost was added, the wake bench at SS 1.08 V -20 C gave VDDP at 0.9488 VDD when ISO fell, against the project's row of 0.95 (`signoff sim signoff/smiora.toml wake --corner ss`). The wake-up itself (1.29 cycles) was still met.

## Cause

The boost rail VBST follows VDDP through MPRE during the wake-up ramp, and with it the 169 um2 boost capacitor and the n-wells of the WWL drivers, about half a picofarad more for the header to charge in half a cycle.

## Fix

The header went from 24 um to 28 um. The same bench then gave 0.964.
