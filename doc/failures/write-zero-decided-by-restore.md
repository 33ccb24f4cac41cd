# Writes of 0 were decided by the restore at SS -20 C

This failure is fixed.

## What failed

The row slice at SS 1.08 V -20 C with 30 mismatch seeds other than the project's own failed in 2 of 30 samples. In the word where 15 cells go from 1 to 0 and cell 0 stays 1, one sample kept 5 cells at 1 and another 2 (bits_correct 43 and 46 of 48), while the rows on cell 0 alone passed. The nominal run at SS -20 C shows the same shape without a failure: QB of a cell written 0 was still near 0 V when WWL fell, and VDDCELL's return decided the bit.

## Cause

The droop from 1.08 V to about 0.52 V in 0.3 ns coupled QB of every cell holding 1 to about -0.38 V, through L2's drain junction and the gate-drain charge of L2 and D2 as A2 pulled Q down. L2, with its source at the drooped VDDCELL, lifted QB only to about -0.1 V before WWL fell. Q and QB were then both near ground, and the restore after WWL settled the latch with nothing but L2's width in its favour, so mismatch sent some cells back to 1. The flip-margin rows followed cell 0 alone and could not see it.

## Fix

The row is restored under the wordline. WAS falls three delay cells before WWL, VDDCELL was back at 0.9 VDD at least 0.29 ns before WWL fell in every sample at SS and SF, and L2 at the full supply lifts QB while A2 still holds Q at 0 V. Every write of 0 is complete before WWL falls. The droop starts four delay cells ahead of WWL, so A2 pulls Q down from the drooped level rather than from VDD, and no storage node goes more than 0.23 V below ground. wtran now measures Q - QB of all 16 cells at WWL's fall in every word, with words that flip most of the row both ways and column 0 the opposite way; its smallest figure over 90 samples at SS (-20 C and 100 C) and SF was 0.92 VDD, against the row's 0.3 VDD (`signoff sim signoff/smiora.toml wtran` on commit e9c2c44). With the drawn array's wiring in the slice, the 7.6 um boost capacitor and the 9 um sink it is 0.926 VDD, VDDCELL is back at least 0.28 ns before WWL falls, and no storage node goes more than 0.218 V below ground (the same command on the design of this landing).
