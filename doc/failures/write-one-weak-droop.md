# Write of 1 lost in a fresh mismatch sample

With the 7.6 um boost capacitor and the row's wiring in the slice, the project's 30 samples at SS and SF 1.08 V -20 C all wrote. The same bench with 30 samples of a seed of our own (`signoff sim signoff/smiora.toml wtran --corner ss --at temp=-20 --seed 4101`) left one cell at 0 in one sample (41010014): cell 0, written 1 in the word where the other 15 cells are written 0, was only 0.07 V on its written side when WWL fell, went back to 0 after it, and the row read back 47 of 48 bits. The other 29 samples, and 30 more with seed 4102, were on their written side by 0.94 VDD or more.

The sample's nodes, saved in a plain ngspice rerun of its run folder:

| Time after the edge | WWL | VDDCELL | Q | QB |
|---|---|---|---|---|
| 0.75 ns (droop held) | 0 | 0.47 V | -0.02 V | 0.51 V |
| 1.0 ns (WWL rising) | 0.98 V | 0.43 V | 0.34 V | 0.61 V |
| 2.0 ns | 1.25 V | 0.45 V | 0.62 V | 0.60 V |
| 2.25 ns (restore) | 1.25 V | 0.98 V | 0.64 V | 0.60 V |
| 3.0 ns (WWL down) | 0 | 1.08 V | 0.27 V | 0.71 V |

Cause: A2 lifts Q only to one threshold under the wordline, about 0.62 V, and Q's rise couples QB up from 0.51 V to 0.65 V, above the drooped VDDCELL. L2 is then off, and only D2, with Q at its gate barely over its threshold, pulls QB down. In this sample QB had not fallen far enough when the restore came, and the cell went back.

Fix: the row assist's sink went from 6 um to 9 um, so that the held droop is about 20 mV deeper and QB starts lower. In plain ngspice reruns of the same sample the cell was on its written side by 0.92 VDD with the 9 um sink, by 0.92 VDD with the lift diode cut from 6 um to 3 um, and by 0.82 VDD with it at 4 um. The narrower lift diode raised the figure of a storage node over its well to 0.282 V in that sample against 0.269 V with the wider sink, so the sink was chosen. The full wtran rows and both fresh seeds were run again with it (doc/records.md).
