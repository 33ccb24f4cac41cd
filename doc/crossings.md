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
| wm | wordline write margin (mV) | 642.7 | 404.4 | 612.6 | 471.1 |
| wm | delivered WWL (V) | 1.464 | 1.210 | 1.434 | 1.437 |
| wtran | write 1 before WWL falls (ns) | 1.047 | 1.385 | 1.035 | 1.112 |
| wtran | write 0 before WWL falls (ns) | 1.372 | 1.601 | 1.196 | 1.174 |
| wtran | WWL down before the falling edge (ns) | 1.683 | 2.300 | 1.683 | 3.012 |
| wtran | restore after WWL down (ns) | 0.403 | 0.081 | 0.351 | 0.056 |
| wtran | bits written and read back | 48 | 48 | 48 | 48 |
| wtran | highest gate voltage (V) | 1.552 | 1.310 | 1.519 | 1.562 |
| wtran | largest p+ forward bias (V) | 0.292 | 0.215 | 0.285 | 0.263 |
| ratio | read current over 15 idle cells | 8.58e8 | 11290 | 8.58e8 | 18440 |
| access | clock to Q at -20 C (ns) | 2.215 | 1.303 | 2.191 | 0.842 |
| access | clock to Q at 100 C (ns) | 2.116 | 1.278 | 2.085 | 0.895 |
| access | RWL to sense output at -20 C (ns) | 1.128 | 0.633 | 1.106 | 0.396 |
| wake | SLEEP falling to correct data (cycles) | 1.269 | 1.159 | 1.266 | 1.113 |
| wake | VDDP over VDD when ISO falls | 0.976 | 0.973 | 0.978 | 0.973 |

The wm and wtran rows were run after the clamp switch went from 4 um to 8 um, the access and wake rows after the header went to 36 um, and rnm and ratio, which hold neither, before both. Every block works at every crossing and meets every limit. With the 4 um clamp switch the highest gate voltage at FF 1.32 V 100 C with worst-case capacitors was 1.604 V, over the 1.6 V limit, because the boost capacitor is 10 % larger there than at the locked ff corner and the 36 um header holds VDDP up through the kick. The wider switch pulls the clamp's diodes down sooner, so the clamp takes hold earlier and the figure is 1.562 V (doc/failures/boost-stress-worst-caps.md).
