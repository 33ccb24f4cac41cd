# Writing 1 is too slow at SS and SF -20 C

This failure is fixed by the boosted write wordline, the n-well of L1 and L2 on VDDCELL and a droop held while WWL is high (see the last section).

## What failed

The static write margin at SF 1.08 V -20 C is 272 mV mean, but a transient write of 1 does not finish inside the 5 ns write phase. The run was a transient in plain ngspice without mismatch of the cell under test (Q low), its row assist and 15 more cells of the row holding 1, with WBL at 0.95 VDD and WWL driven to 0.95 VDD through 300 ohm with 50 ps edges. The cell flipped 5.7 ns after WWL rose at TT 1.2 V 25 C, 20.7 ns at FS 1.08 V -20 C and 16.9 ns at SS 1.08 V 100 C. At SF 1.08 V -20 C it had not flipped 59 ns after WWL rose. At SF and SS 1.08 V -20 C with a 5 ns write phase, the cell fell back to Q low when WWL fell.

## Cause

QB can only fall through L2 while QB is more than one PMOS threshold above Q. L2's n-well sits at VDD, so its threshold rises with the reverse body bias, and QB stays near 0.7 V however far VDDCELL is lowered. D1 then keeps a strong gate, and A2 lifts Q to about 0.3 V, where D2 is in subthreshold. Q cannot exceed WWL minus A2's body-biased threshold, and in these runs it stayed between 0.31 and 0.37 V, so D2 stays weak whatever A2's width. The static margin hides this because the DC sweep lowers VDDCELL before Q rises and allows unlimited time.

## What was tried

| Change (final sizes otherwise) | Flip after WWL rose |
|---|---|
| A2 0.4 um | 3.8 ns (TT) |
| A2 0.6 um, D2 0.4 um | 2.3 ns (TT), none within 59 ns (SS -20 C) |
| A2 0.6 um, D2 0.4 um, L2 0.3/0.13 um, ratioed assist (3 um follower against two 0.5 um NMOS in series) | 1.4 ns (TT), 15.4 ns (SF -20 C), none within 59 ns (SS -20 C) |
| Ratioed assist enabled 0.8 ns before WWL | Q back low after a 5 ns write (SS and SF -20 C) |

None of them wrote a 1 at SS or SF -20 C inside the write phase. A fix needs a change above the cell, for example a boosted WWL or a write assist that acts on the latch's ground.

## Second design: collapse and restore

The row assist was redesigned as a timed collapse of the row supply. WAS, a row select of its own, drives an inverter from VDD onto VDDCELL (sm_rowassist), so VDDCELL falls to 0 V at the rising edge, about 0.5 ns before WWL rises, and returns about 2 ns before the falling edge while WWL is still high. With the supply down before A2 starts, QB drains through L2 while Q is still low, and the latch regenerates from the value that A2 forced when VDDCELL returns. A2 was widened to 0.3 um and D1 narrowed to 0.15 um so that Q gets as high as A2 allows.

Scratch transients of one cell with the supply and WWL from ideal sources (collapse 0.5 ns before WWL, restore 2.5 ns after it) wrote a 1 at TT 1.2 V 25 C (3.2 ns), FF 1.32 V 100 C and -20 C (2.1 ns) and FS 1.08 V 100 C (3.0 ns), and wrote a 0 everywhere. They still failed to write a 1 at SS 1.08 V -20 C and 100 C and at SF 1.08 V -20 C. In the whole macro the same assist writes and reads back every pattern at TT (function and hazards benches).

## Why the slow NMOS corners still fail

Q can rise no further than WWL minus A2's threshold with its source at Q. With WWL at 1.03 V and a slow NMOS that ceiling is 0.33 to 0.42 V in the runs above, while QB can drain through L2 only to about 0.53 to 0.66 V, one body-biased PMOS threshold above Q. When the supply returns, L2 sees the lower gate voltage and pulls QB back up. Neither the ratio of A2 to D1 nor a stronger L1 changed this (a 1 um L1 broke the write of 0 at SF). The ceiling is set by WWL, so the remaining fix is a write wordline boosted above VDDP during the write, which the thesis also names as a write assist (section 4.3.2). The function row at SS and SF stays on the list of open items until then.

## Third design: boost, cell well and held droop

The n-well of L1 and L2 moved onto the row's VDDCELL, the row assist now holds VDDCELL at a droop level (about 0.55 V at SS -20 C) for as long as WAS or WWL is high, and the selected WWL is boosted above VDDP by sm_wwlboost. A2 is 0.5 um and L2 0.3 um. The write is decided in that held state, so it no longer depends on the moment the supply returns. The row-slice deck (wtran) flips every mismatch sample before WWL falls at SS -20 C, SS 100 C and SF -20 C; the figures are in the README. doc/attempts/write_margin.md has the margin.
