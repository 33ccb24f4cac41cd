# The boosted path passed 1.6 V at FF with worst-case capacitors

## What failed

At FF 1.32 V 100 C with worst-case resistors and capacitors, a crossing of the specification's ranges outside the locked corners, the highest gate voltage of the boost, the WWL drivers and A2 in the row-slice deck was 1.604 V against the lv models' 1.6 V (`signoff sim signoff/records/outside_ci.toml wtran --corner ff_worst_rc --samples 0`). With the 28 um header it was 1.598 V, and at the locked ff corner (best-case capacitors) it was 1.575 V.

## Cause

The boost capacitor is about 10 % larger with worst-case capacitors, and the 36 um header, widened so that VDDP stays within 5 % of VDD under every write wordline, holds VDDP up through the kick, so the boosted rail starts from a higher level. The clamp is three PMOS diodes in series, switched in by MCS from BOT, and the 4 um MCS set how early in the kick it took hold. Widening MCS alone lowered the figure by 42 mV. The likely reason, which no run here separates, is that between writes the diodes' inner nodes sit near the rail and the narrow switch pulled them down only after BOT had risen most of the way.

## Fix

MCS went from 4 um to 8 um (ng 4). The clamp now takes hold earlier in the kick and holds the rail near 1.53 V at FF 1.32 V 100 C.

| Run | 4 um MCS | 8 um MCS |
|---|---|---|
| Highest gate voltage, ff_worst_rc crossing | 1.604 V | 1.562 V |
| Highest gate voltage, wstress at ff | 1.575 V | 1.532 V |
| Least time to spare for a write of 1, wtran at ss (-20 C and 100 C, 30 samples each) | 0.873 ns | 0.851 ns |
| Least time to spare for a write of 1, wtran at sf (30 samples) | 0.857 ns | 0.837 ns |
| Write margin, mean minus 6 sigma, wm at sf (100 samples) | 246.9 mV | 237.4 mV |

The 8 um figures are from `signoff sim signoff/smiora.toml wstress --corner ff`, `signoff sim signoff/smiora.toml wtran --corner ss` and `--corner sf`, and the crossing command above, and the write margin from the CI run of commit 76e5662. The 4 um figures are from the CI run of commit 7b56391. The slow corners lose about 20 ps of the write of 1 and keep every bit, and the write margin loses 9.5 mV of its 187 mV over the limit, since the wider switch clamps the delivered WWL a little harder. The planted fault with MCS's gate on KB still reads 1.803 V at ff. The CI run in the README gives the figures of the landed design.
