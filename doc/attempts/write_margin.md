# Write margin and the write of 1 at SF and SS

The specification's row is a write margin of at least 50 mV at mean minus six sigma, SF 1.08 V -20 C, schematic, from the wm bench (100 mismatch samples). The function row needs every write to land at every corner. Three attempts are below. The third closes both rows.

| Attempt | Assist | wm at SF (100 samples) | Transient write of 1 |
|---|---|---|---|
| 1 | Level assist: header, NMOS follower from VDD and a diode pull-down hold VDDCELL near 0.5 VDD while WWL is high | mean 271.3 mV, sigma 13.3 mV, mean minus 6 sigma 191.6 mV | 5.7 ns after WWL at TT, none within 59 ns at SF -20 C (scratch transient, no mismatch) |
| 2 | Collapse and restore: VDDCELL to 0 V from the rising edge, back about 2 ns before the falling edge with WWL high; A2 0.3 um, D1 0.15 um | mean 0.10 mV, sigma 0.08 mV | writes at TT, FF and FS 100 C, fails at SS and SF -20 C |
| 3 | Droop held by a diode pair while WAS or WWL is high (about 0.6 V at SF -20 C), n-well of L1 and L2 on VDDCELL, WWL boosted to about 1.32 V at SF -20 C, A2 0.5 um, L2 0.3 um; wordline write margin | mean 418.0 mV, sigma 30.5 mV, mean minus 6 sigma 234.8 mV | every mismatch sample flips before WWL falls at SS -20 C, SS 100 C and SF -20 C (row-slice deck, 30 samples each) |

The figures of attempts 1 and 2 are from `signoff sim signoff/smiora.toml wm --corner sf`, run on those designs with the write-trip deck of the time. Those of attempt 3 are from the same command with the wordline write-margin deck, run before its sweep step went from 5 mV to 10 mV of vsw; the CI run's figures are in the README.

In attempt 2 the static write-trip figure has no meaning of its own. With the assist's input tied to WWL, VDDCELL is at 0 V once WWL is up, the latch has no trip point, and the sweep reports a flip as soon as Q and QB cross. The write is decided when VDDCELL returns with WWL still high, which a DC sweep of the collapsed cell does not see. Attempt 1 shows the opposite fault: a comfortable static margin for a cell that a 5 ns write phase cannot flip.

Both attempts hit the same limit at the slow NMOS corners. Q can rise no further than WWL minus A2's threshold, 0.33 to 0.42 V with WWL at 1.03 V. The next attempt is a write wordline boosted above VDDP for the write, together with a static margin taken in the condition that decides the write (VDDCELL restored, WWL high).

Attempt 3 takes the margin in the state that decides the write. VDDCELL sits at the level that the row assist holds through its own devices, the whole row is on the swept WWL (the rest holding the other value and written with it again), WBL is at its driven level, and WWL rises from 0 V until the cell flips. The margin is the WWL that the boost delivers in the same deck on the same sample (the lowest point of its plateau) minus the WWL at the flip, the smaller of writing 0 and writing 1. Writing 1 is the smaller at every sample, about 420 mV against 790 mV for writing 0.

With VDDCELL restored, as the second review found, the old state holds far above any WWL the boost can give, so the restored state is never the margin's state.
