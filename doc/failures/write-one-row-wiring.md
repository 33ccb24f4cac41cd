# Write of 1 lost to the row's wiring

The row-slice decks of commit e9c2c44 gave row 0 its schematic cells but none of the drawn array's wiring, and each WBL and the other rows' wordlines an estimate older than the drawn array. With a 6.5 um x 6.5 um boost capacitor every one of the 90 wtran samples wrote, with Q - QB at least 0.92 VDD on the written side when WWL fell.

Row 0 then got the wiring that the extraction of the drawn array gives (doc/layout.md): 14.5 fF on WWL, 12.5 fF on RWL and 17 fF on VDDCELL, with 20 fF on each WBL and 28 fF on every other row's wordline. The selected WWL is part of what the boost capacitor lifts, so 14.5 fF more of it cut the kick. In `signoff sim signoff/smiora.toml wtran` the wordline's peak fell to 1.221 V to 1.244 V at SS 1.08 V -20 C and 1.205 V to 1.223 V at SF 1.08 V -20 C, and cell 0 did not write its 1 in 8 of 30 samples at SS -20 C and 11 of 30 at SF -20 C. SS 100 C wrote every sample.

At 7.2 um x 7.2 um (about 78 fF) every sample at SS -20 C and 100 C wrote, but sample 4 at SF -20 C left cell 0 at 1 (Q - QB -0.34 VDD when WWL fell, wordline peak 1.261 V), and sample 3 at SS -20 C brought WWL down 0.998 ns before the falling edge, under the 1 ns of the restore rows. Its saved nodes showed why: the held droop keeps VDDCELL near 0.49 V, A2 of the slow NMOS lifts Q only to about 0.55 V, one threshold under the wordline, while the wordline's rise couples QB up from 0.52 V to 0.67 V, and QB then falls slowly through D2; the restore, about 5.5 ns after the edge, decided the cell against the 1. Starting the droop one delay cell later, or holding it one cell longer, made that sample worse.

The capacitor went to 7.6 um x 7.6 um (about 87 fF). The wordline peaks at 1.279 V to 1.316 V at SS and SF 1.08 V -20 C, every one of the 90 wtran samples is on its written side by 0.928 VDD or more when WWL falls, the slowest write of 1 is 0.743 ns before WWL falls (SF sample 4), and the highest gate voltage of wstress is 1.583 V at SS 1.32 V -20 C (`signoff sim signoff/smiora.toml wtran --corner ss,sf` and `signoff sim signoff/smiora.toml wstress`, scratch runs on the design of this landing). The slice decks keep the extracted wiring, so the bound on the boost (wstress) and the write (wtran, wwake) are judged with it.
