# With the bounded boost, writes of 1 stalled at SS -20 C

This failure is fixed.

## What failed

With the boost capacitor cut to 7 um (WWL about 1.30 V at SS 1.08 V -20 C), the clamp removed and the row restored under the wordline, the row slice failed to write 1 in 17 of 30 samples at SS -20 C, with A2 at 0.8 um and WAS leading WWL by one sd3 delay cell (scratch runs of the row-slice deck, seeds 1 to 30). The failing cells were in the word that writes 15 cells from 0 to 1 at once.

## Cause

WAS led WWL by 0.3 to 0.5 ns, while the droop takes about 1 ns. QB of a cell written 1 was still 0.6 to 0.75 V when A2 lifted Q, 0.1 to 0.25 V above the drooped VDDCELL, and Q's rise pushed it up further through the gate-drain charge of L2 and D2. D1, with QB on its gate, held Q near 0.55 V against A2, and D2 with Q at 0.55 V is in weak inversion at SS -20 C (0.3 uA at 0.55 V, 0.9 uA at 0.6 V for the 0.2 um device), so QB fell too slowly and the restore found the cell undecided. Held longer, the slowest cells flipped 1.7 to 2.1 ns after WWL rose.

## Fix

WAS leads WWL by four sd1 delay cells, so QB follows VDDCELL down through L2 before Q rises. The row assist droops faster and lower: the lift diode MLIFT is 6 um at 0.13 um instead of 30 um at 0.5 um, which loads VDDCELL with far less gate, and the sink is 6 um. A2 is 0.8 um. With the bounded boost (6.5 um capacitor) the slowest write of 1 in 90 samples at SS and SF flips 0.66 ns before WWL falls, and every cell is on its written side by 0.92 VDD or more when WWL falls (`signoff sim signoff/smiora.toml wtran` on commit e9c2c44). The row's wiring later took back part of the kick, and the capacitor went to 7.6 um (write-one-row-wiring.md).
