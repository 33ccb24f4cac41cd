# Crossings of the specification's ranges

The locked corners pair a slow process with a low supply and a fast one with a high supply and 100 C. The ranges allow other combinations, so each block's shortest bench was run once, outside CI, at the crossings below. The corners are defined in signoff/records/outside_ci.toml, and every figure comes from the command `signoff sim signoff/records/outside_ci.toml BENCH --corner CORNER --samples 0` (nominal, no mismatch), run on the design of this landing. The access bench runs at -20 C and 100 C at every corner, because its rows name both temperatures. The ss column of access and wake is from `signoff sim signoff/smiora.toml BENCH --corner ss`, the same corner.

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
| wtran | write 1 before WWL falls (ns) | 1.080 | 1.421 | 1.058 | 1.111 |
| wtran | write 0 before WWL falls (ns) | 1.197 | 1.606 | 1.200 | 1.233 |
| wtran | WWL down before the falling edge (ns) | 1.646 | 2.289 | 1.649 | 2.984 |
| wtran | restore after WWL down (ns) | 0.377 | 0.085 | 0.349 | 0.066 |
| wtran | bits written and read back | 48 | 48 | 48 | 48 |
| wtran | highest gate voltage (V) | 1.547 | 1.327 | 1.516 | 1.598 |
| wtran | largest p+ forward bias (V) | 0.284 | 0.214 | 0.283 | 0.262 |
| ratio | read current over 15 idle cells | 8.58e8 | 11290 | 8.58e8 | 18440 |
| access | clock to Q at -20 C (ns) | 2.240 | 1.317 | 2.219 | 0.850 |
| access | clock to Q at 100 C (ns) | 2.139 | 1.288 | 2.109 | 0.900 |
| access | RWL to sense output at -20 C (ns) | 1.149 | 0.644 | 1.128 | 0.402 |
| wake | SLEEP falling to correct data (cycles) | 1.277 | 1.161 | 1.271 | 1.114 |
| wake | VDDP over VDD when ISO falls | 0.964 | 0.971 | 0.971 | 0.971 |

Every block works at every crossing. The one figure close to its limit is the highest gate voltage at FF 1.32 V 100 C with worst-case capacitors, 1.598 V against 1.6 V: the boost capacitor is 10 % larger there than at the locked ff corner (best-case capacitors), and the clamp holds the rail only just under the limit. It is listed in signoff/pending as a case to keep as a row.
