# Crossings of the specification's ranges

The locked corners pair a slow process with a low supply and a fast one with a high supply and 100 C. The ranges allow other combinations, so each block's shortest bench was run once, outside CI, at the crossings below. The corners are defined in signoff/records/outside_ci.toml, and every figure comes from the command `signoff sim signoff/records/outside_ci.toml BENCH --corner CORNER --samples 0` (nominal, no mismatch), run on the design of this landing. The access bench runs at -20 C and 100 C at every corner, because its rows name both temperatures. The access and wake rows were run again after the header went to 36 um; their ss column is from the CI run in the README (the same corner in signoff/smiora.toml).

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss | SS | 1.08 V | -20 C | worst case |
| ff_low | FF | 1.08 V | 100 C | best case |
| ss_best_rc | SS | 1.08 V | -20 C | best case |
| ff_worst_rc | FF | 1.32 V | 100 C | worst case |

The benches cover every block: rnm the cell's latch, wm the cell with its row assist and the boost, wtran the control's write timing, the decoder, the boost, the row assist and the write drivers, ratio the drawn array, access the whole read path with the sense stage, and wake the sequencer and the header.

## Results

| Bench | Figure | ss | ff_low | ss_best_rc | ff_worst_rc |
|---|---|---|---|---|---|
| rnm | read noise margin (mV) | 474.6 | 347.2 | 474.6 | 389.7 |
| wm | wordline write margin (mV) | 642.2 | 418.5 | 611.8 | 514.5 |
| wm | delivered WWL (V) | 1.463 | 1.224 | 1.433 | 1.480 |
| wtran | write 1 before WWL falls (ns) | 1.079 | 1.395 | 1.043 | 1.133 |
| wtran | write 0 before WWL falls (ns) | 1.174 | 1.598 | 1.197 | 1.206 |
| wtran | WWL down before the falling edge (ns) | 1.685 | 2.302 | 1.695 | 3.006 |
| wtran | restore after WWL down (ns) | 0.394 | 0.081 | 0.345 | 0.059 |
| wtran | bits written and read back | 48 | 48 | 48 | 48 |
| wtran | highest gate voltage (V) | 1.550 | 1.332 | 1.521 | **1.604** |
| wtran | largest p+ forward bias (V) | 0.293 | 0.215 | 0.284 | 0.263 |
| ratio | read current over 15 idle cells | 8.58e8 | 11290 | 8.58e8 | 18440 |
| access | clock to Q at -20 C (ns) | 2.215 | 1.303 | 2.191 | 0.842 |
| access | clock to Q at 100 C (ns) | 2.116 | 1.278 | 2.085 | 0.895 |
| access | RWL to sense output at -20 C (ns) | 1.128 | 0.633 | 1.106 | 0.396 |
| wake | SLEEP falling to correct data (cycles) | 1.269 | 1.159 | 1.266 | 1.113 |
| wake | VDDP over VDD when ISO falls | 0.976 | 0.973 | 0.978 | 0.973 |

The wtran, access and wake rows were run after the header went to 36 um; rnm, wm and ratio hold no header and were run before. Every block works at every crossing, and one figure misses its limit: the highest gate voltage at FF 1.32 V 100 C with worst-case capacitors is 1.604 V against 1.6 V. The boost capacitor is 10 % larger there than at the locked ff corner (best-case capacitors, 1.575 V in the CI run), and the wider header, which holds VDDP up through the kick, raised it from the 1.598 V of the 28 um header. The mend is a clamp that starts to conduct a little lower at fast and hot corners, checked against the write at SS and SF; it is listed in signoff/pending.
