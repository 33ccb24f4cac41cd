# The boost bounded over the whole range

The boosted write wordline must keep every sg13_lv device within 1.6 V from gate to source, drain or bulk at every process corner, at 1.08 V and 1.32 V and at -20 C and 100 C, and it must still write every cell at SS and SF 1.08 V -20 C. A kick that grows with VDDP can only be bounded by its capacitor ratio, so the capacitor and the write around it were chosen together. Seven attempts are below. The fourth met both in a row slice without the drawn array's wiring; the seventh meets both with it.

| Attempt | Boost and write | Highest gate voltage, SS 1.32 V -20 C | Write at SF 1.08 V -20 C |
|---|---|---|---|
| 1 | 13 um capacitor with a clamp of three PMOS diodes to ground; droop held by WAS or WWL, restore after WWL; A2 0.5 um | 1.786 V | every sample of 30 wrote, with the write of 1 0.837 ns before WWL fell; the clamp bled the plateau by 12 to 13 % |
| 2 | 7 um capacitor, no clamp; restore under the wordline, WAS one sd3 delay cell ahead of WWL; A2 0.8 um | 1.522 V in a deck writing one word, 1.605 V in the word that writes 15 cells from 0 to 1 | wrote at the nominal sample; at SS -20 C 17 of 30 samples failed a write of 1 |
| 3 | 6.5 um capacitor, no clamp; a chain of sd1 delay cells, WAS four cells ahead of WWL, restore three cells before WWL falls; A2 0.8 um; lift diode 15 um at 0.5 um, sink 4 um | about 1.55 V (1.497 V in the one-word deck) | 6 of 30 samples failed a write of 1, and 3 of 30 at SS -20 C |
| 4 | as 3, with a lift diode of 6 um at 0.13 um and a 6 um sink, so the droop is faster and about 40 mV deeper | 1.566 V | every sample of 30 on its written side by 0.92 VDD or more when WWL falls, the write of 1 at least 0.66 ns before WWL falls |
| 5 | as 4, with the extracted wiring of the drawn array in the slice (14.5 fF on WWL, 17 fF on VDDCELL, 20 fF on each WBL) | 1.491 V | cell 0 failed its write of 1 in 11 of 30 samples, and in 8 of 30 at SS -20 C; the wordline peaked at 1.205 V to 1.223 V |
| 6 | as 5, with a 7.2 um capacitor | 1.550 V | sample 4 left cell 0 at 1 (Q - QB -0.34 VDD when WWL fell, peak 1.261 V); at SS -20 C every sample wrote, but WWL fell 0.998 ns before the edge in sample 3 |
| 7 | as 5, with a 7.6 um capacitor | 1.583 V | every sample of 30 on its written side by 0.949 VDD or more when WWL falls, the write of 1 at least 0.743 ns before WWL falls, the wordline peak 1.279 V to 1.294 V |

The figures of attempts 2 and 3 come from scratch runs of the row-slice decks with the kit's mismatch models (seeds 1 to 30, as signoff draws them). Those of attempt 1 are the CI run of commit 4802933 and the review of that landing, which ran `signoff sim signoff/smiora.toml wstress --corner ss --samples 0 --at vdd=1.32 --at temp=-20`. Those of attempt 4 are from `signoff sim signoff/smiora.toml wstress` and `signoff sim signoff/smiora.toml wtran` on commit e9c2c44, and those of attempts 5 to 7 from the same commands on the design of this landing with the capacitor as listed (scratch runs, `--corner ss,sf` for wtran).

Attempt 2 showed that the kick depends on the data (doc/failures/write-kick-data-dependent.md) and that a bounded wordline near 1.25 V at SS 1.08 V cannot write a 1 unless QB has already followed the droop down when A2 lifts Q (doc/failures/write-one-qb-stranded.md). Attempt 3 gave the droop its lead but the droop itself was too slow, because the 15 um lift diode at 0.5 um put about 60 fF of gate on VDDCELL. In attempt 4 the row reaches its level within the four delay cells before WWL, and the weakest sample at SF is the same one that failed in attempt 3.

Attempts 5 to 7 show what the row's wire costs: the selected WWL is part of what the capacitor lifts, so 14.5 fF more of it cut the kick, and the write of 1 at SF -20 C, which has the least to spare, failed first (doc/failures/write-one-row-wiring.md). Moving the droop one delay cell later or holding it one cell longer made the weakest sample worse, so the capacitor alone was widened. At 7.6 um the highest gate voltage is 17 mV under the limit at SS 1.32 V -20 C, so the capacitor cannot grow further; a write that needs more kick needs a wider A2, and with it a wider cell.

After attempt 7 a fresh mismatch seed at SS -20 C lost one write of 1, and the row assist's sink went from 6 um to 9 um for a deeper droop (doc/failures/write-one-weak-droop.md). With it the same figures are 1.584 V at SS 1.32 V -20 C, and at SF 1.08 V -20 C every sample on its written side by 0.949 VDD or more with the write of 1 at least 0.873 ns before WWL falls (`signoff sim signoff/smiora.toml wstress` and `signoff sim signoff/smiora.toml wtran` on commit bf6d1be, the figures of the CI run).
