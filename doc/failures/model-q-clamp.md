# Model Q updated after the power-down clamp

## What failed

The sequencer's testbench on commit 6404e10 (`signoff sim signoff/smiora.toml seqbench`) counted 24 failures, all in one case. RST_N fell 0.3 ns after an accepted read. ISO rose and Q went low, but about 1.9 ns after the edge the read's word (0x0900 of its changed bits) appeared on Q while ISO was still high, and it stayed there after the wake-up until the next read.

## Cause

The model clamped Q with a single assignment when ISO rose, while each bit of the read had already been scheduled with its own access delay. The later update won. In the transistors the clamp holds Q for as long as ISO is high, and ISO also resets the sense latch, so a read in flight never reaches Q.

## Fix

Q is now the latch value gated by ISO, so it is low for as long as ISO is high. Each scheduled bit carries the number of clamps seen when its read was accepted, and a bit whose clamp count is stale is dropped. The same bench on commit 243c9a6 counted 0 failures.
