# Q pulses on a read of 0 that follows a Q of 0

## What failed

The waveform record of the wake-up at SS 1.08 V -20 C (`make plot-wake`, doc/plots/wake_ss.png) shows every Q bit that reads 0 on the first read after wake-up going full swing high at about 37 ns and falling back at 38.16 ns. The hazards script, given the function bench's tables of the CI run of commit 76e5662, finds a pulse through half the supply on the first read after wake-up (q0 at 715 ns) at every corner, and at SS and SF one more on a read of 0 that follows a read of 0 (q7 at 275 ns). At SS the same tables hold 46 bumps above 0.1 V in reads that start and end with Q low: the two pulses above, and 44 that stay under half the supply, up to 0.49 V. The function bench of the CI run of commit cb6d543 gives the same counts. Each stays inside the read's high phase and ends before the access time, so no figure of the specification moves, but Q makes more than the one transition that the plan's operation describes.

## Cause

The Q latch opens on the delayed clock (LEN, 1.12 ns after CLK at SS -20 C in the model bench), while the sense output of a column reading 0 trips only when its RBL has fallen through the trip (1.8 ns at SS -20 C). Between the two the latch passes the precharged, not yet tripped sense output, which reads as a 1, and Q starts to rise. After a read of 1 Q is already high and nothing shows. After a read of 0 the bump stays under half the supply because the window is short. After wake-up the latch starts from its reset state and the first read waits for ISO, so the window is longest and Q swings fully.

## Fix

Not fixed in this landing. A later latch enable from more delay cells would shorten the window at SS but not close it at R1, where the read enable itself waits for ISO, and it would spend most of the 0.3 ns left under the stretch goal. The fix that closes it at every corner and on the first read is a latch enable timed by a replica column (a dummy RBL discharged by a weaker copy of the read stack), which changes the drawn array. The hazards script now prints function.q_read_pulses, the count of pulses that cross half the supply inside a read, and the item is listed in signoff/pending. The datasheet says that Q is valid only from the access time on.
