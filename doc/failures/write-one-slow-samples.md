# Mismatch samples that wrote too late

This failure is fixed.

## What failed

At SF 1.08 V -20 C, mismatch sample 12 of the row-slice deck never flipped column 0 to 1 before WWL fell, and sample 1 flipped with only 0.35 ns to spare (`signoff sim signoff/smiora.toml wtran --corner sf`, 30 samples, A2 0.4 um). At SS -20 C, 4 of 30 samples of an earlier version (boost to 1.43 V) had failed the same way.

## Cause

Writing 1 relies on D2 draining QB with its gate at Q, and Q can rise only to about WWL minus A2's threshold against D1. At the slow NMOS corners D2 works near threshold, so a few tens of mV of mismatch move the write by a nanosecond.

## Fix

The boost capacitor grew to 169 um2 (WWL about 1.55 V at SS -20 C and 1.45 V at SF -20 C), and A2 grew from 0.4 um to 0.5 um. In scratch reruns of the failing samples (the same decks in plain ngspice, with 0.8 fF and 1.0 fF on Q and QB as the extraction gives) the write-1 margin of sample 12 became 0.46 ns and of sample 1 0.67 ns. The drawn cell grew by 0.10 um in height for the wider A2.
