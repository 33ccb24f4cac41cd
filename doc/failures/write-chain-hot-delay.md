# The write chain's sd3 delay cells are slower hot

This failure is fixed.

## What failed

With the droop leading WWL by two sd3 delay cells and the restore under the wordline, WWL fell 0.65 to 0.77 ns before the falling edge at SS 1.08 V -20 C and 0.74 to 0.84 ns at SS 100 C, against the 1 ns that the write timing rows hold (scratch runs of the row-slice deck, 30 samples each).

## Cause

The write needs its time at SS and SF -20 C, where the write of 1 is slowest, while the wordline's deadline binds at SS 100 C. sg13g2_dlygate4sd3_1 takes 474 ps at SS 1.08 V -20 C and 557 ps at 100 C, 17 % more, so a chain long enough for the cold write ended late when hot. The same chain of gates without delay cells is about as fast hot as cold at 1.08 V.

## Fix

The write is timed by one chain of sg13g2_dlygate4sd1_1, which takes 207 ps at SS -20 C and 206 ps at 100 C: four cells from WAS to WWL, five more to WAS falling and three more to WWL falling. The buffer after each enable went, because an and3_2 drives WAEN and WREN directly. WWL is down 1.09 ns or more before the falling edge over 60 samples at SS -20 C and 100 C, and the write of 1 still flips at least 0.66 ns before WWL falls at SF -20 C, where the chain is 21 % faster than at SS (`signoff sim signoff/smiora.toml wtran` on commit e9c2c44).
