# Write margin and the write of 1 at SF and SS

The specification's row is a write margin of at least 50 mV at mean minus six sigma, SF 1.08 V -20 C, schematic, from the wm bench (100 mismatch samples). The function row needs every write to land at every corner. The two attempts so far are below. Neither closes both rows, so the row stays open and is not out of reach.

| Attempt | Assist | wm at SF (100 samples) | Transient write of 1 |
|---|---|---|---|
| 1 | Level assist: header, NMOS follower from VDD and a diode pull-down hold VDDCELL near 0.5 VDD while WWL is high | mean 271.3 mV, sigma 13.3 mV, mean minus 6 sigma 191.6 mV | 5.7 ns after WWL at TT, none within 59 ns at SF -20 C (scratch transient, no mismatch) |
| 2 | Collapse and restore: VDDCELL to 0 V from the rising edge, back about 2 ns before the falling edge with WWL high; A2 0.3 um, D1 0.15 um | mean 0.10 mV, sigma 0.08 mV | writes at TT, FF and FS 100 C, fails at SS and SF -20 C |

The figures of attempt 1 are from `signoff sim signoff/smiora.toml wm --corner sf`, run on that design. Those of attempt 2 are from the same command on the present design.

In attempt 2 the static write-trip figure has no meaning of its own. With the assist's input tied to WWL, VDDCELL is at 0 V once WWL is up, the latch has no trip point, and the sweep reports a flip as soon as Q and QB cross. The write is decided when VDDCELL returns with WWL still high, which a DC sweep of the collapsed cell does not see. Attempt 1 shows the opposite fault: a comfortable static margin for a cell that a 5 ns write phase cannot flip.

Both attempts hit the same limit at the slow NMOS corners. Q can rise no further than WWL minus A2's threshold, 0.33 to 0.42 V with WWL at 1.03 V. The next attempt is a write wordline boosted above VDDP for the write, together with a static margin taken in the condition that decides the write (VDDCELL restored, WWL high).
