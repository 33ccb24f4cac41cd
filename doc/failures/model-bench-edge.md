# Model access bench missed a fast read

## What failed

The model bench failed at FF 1.32 V 100 C with "Q = 0000 after the read of row 15, expected 0000 (0 changes)" from the model's access bench in Icarus, while the other four corners gave figures.

## Cause

The access bench took the measured edge as the time its inputs moved, 1 ns after the edge, and counted only the changes of Q after it. At FF the model's Q fell 0.86 ns after the edge, so every change came before the mark and none was counted.

## Fix

The bench now records the time of the rising edge that accepts the measured read and counts the changes of Q from there.
