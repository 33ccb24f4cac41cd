# Crossings of the specification's ranges

The locked corners pair a slow process with a low supply and a fast one with a high supply and 100 C. The ranges allow other combinations, so each block's shortest bench was run once, outside CI, at the crossings below. The corners are defined in signoff/records/outside_ci.toml, and every figure comes from `signoff sim signoff/records/outside_ci.toml BENCH --corner CORNER --samples 0` (nominal, no mismatch) on the design of this landing, in two runs: rnm, ratio, access and wake first, then wm, wtran, wstress and wwake after the row assist's sink went from 6 um to 9 um, which only those four exercise. The access bench runs at -20 C and 100 C at every corner, because its rows name both temperatures, so at ss_high_cold, tt_high_cold and ff_high_cold it also gives the 1.32 V hot points of those processes.

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss | SS | 1.08 V | -20 C | worst case |
| ff_low | FF | 1.08 V | 100 C | best case |
| ss_best_rc | SS | 1.08 V | -20 C | best case |
| ff_worst_rc | FF | 1.32 V | 100 C | worst case |
| ss_high_cold | SS | 1.32 V | -20 C | worst case |
| tt_high_cold | TT | 1.32 V | -20 C | typical |
| ff_high_cold | FF | 1.32 V | -20 C | best case |

The benches cover every block: rnm the cell's latch, wm the cell with its row assist and the boost, wtran the control's write timing, the decoder, the boost, the row assist and the write drivers, wstress the boosted path's stress, wwake the first write after wake-up, ratio the drawn array, access the whole read path with the sense stage, and wake the sequencer and the header. wstress runs here at each corner's own supply and temperature; CI runs it at every corner at both supply ends and both temperature ends.

## Results

| Bench | Figure | ss | ff_low | ss_best_rc | ff_worst_rc | ss_high_cold | tt_high_cold | ff_high_cold |
|---|---|---|---|---|---|---|---|---|
| rnm | read noise margin (mV) | 474.6 | 347.2 | 474.6 | 389.7 | 542.3 | 498.8 | 452.2 |
| wm | wordline write margin (mV) | 689.1 | 652.4 | 671.7 | 808.8 | 825.4 | 804.0 | 776.3 |
| wm | delivered WWL (V) | 1.302 | 1.250 | 1.285 | 1.550 | 1.599 | 1.577 | 1.550 |
| wtran | smallest Q - QB at WWL's fall (VDD) | 0.954 | 0.905 | 0.959 | 0.894 | 0.929 | 0.934 | 0.913 |
| wtran | write 1 before WWL falls (ns) | 1.412 | 0.941 | 1.397 | 0.647 | 0.884 | 0.742 | 0.622 |
| wtran | write 0 before WWL falls (ns) | 0.565 | 0.730 | 0.595 | 0.575 | 0.376 | 0.425 | 0.442 |
| wtran | WWL down before the falling edge (ns) | 1.081 | 2.618 | 1.094 | 3.287 | 2.699 | 3.074 | 3.406 |
| wtran | VDDCELL back at 0.9 VDD before WWL falls (ns) | 0.409 | 0.179 | 0.400 | 0.100 | 0.170 | 0.164 | 0.105 |
| wtran | bits written and read back | 48 | 48 | 48 | 48 | 48 | 48 | 48 |
| wtran | storage node below ground (V) | 0.179 | 0.183 | 0.186 | 0.178 | 0.235 | 0.242 | 0.244 |
| wtran | storage node above its well (V) | 0.253 | 0.257 | 0.237 | 0.344 | 0.310 | 0.307 | 0.310 |
| wtran | WWL peak (V) | 1.307 | 1.259 | 1.278 | 1.565 | 1.597 | 1.570 | 1.543 |
| wstress | highest gate voltage (V) | 1.301 | 1.238 | 1.273 | 1.532 | 1.584 | 1.555 | 1.524 |
| wstress | largest p+ forward bias (V) | 0.246 | 0.238 | 0.232 | 0.329 | 0.294 | 0.289 | 0.291 |
| wwake | WWL down before the falling edge (ns) | 1.116 | 2.609 | 1.141 | 3.259 | 2.655 | 3.111 | 3.410 |
| wwake | smallest Q - QB at WWL's fall (VDD) | 0.957 | 0.924 | 0.962 | 0.927 | 0.929 | 0.917 | 0.916 |
| ratio | read current over 15 idle cells | 8.58e8 | 11290 | 8.58e8 | 18440 | 4.57e8 | 8.09e7 | 3.60e6 |
| access | clock to Q at -20 C (ns) | 2.231 | 1.318 | 2.210 | 0.849 | 1.248 | 1.026 | 0.839 |
| access | clock to Q at 100 C (ns) | 2.133 | 1.294 | 2.106 | 0.903 | 1.327 | 1.082 | 0.894 |
| access | RWL to sense output at -20 C (ns) | 1.123 | 0.636 | 1.112 | 0.397 | 0.586 | 0.482 | 0.393 |
| wake | SLEEP falling to correct data (cycles) | 1.273 | 1.162 | 1.268 | 1.115 | 1.160 | 1.130 | 1.106 |
| wake | VDDP over VDD when ISO falls | 0.978 | 0.973 | 0.978 | 0.973 | 0.977 | 0.974 | 0.972 |

Every block works at every crossing: every write lands on its written side by 0.89 VDD or more before WWL falls and reads back, and every limit of the specification is met. The boosted path stays under 1.6 V everywhere; its highest figure, 1.584 V, is at SS 1.32 V -20 C, and at FF 1.32 V 100 C with worst-case capacitors it is 1.532 V, where the old clamp read 1.604 V.

Two figures of the project's own write rows, which hold them at SS and SF 1.08 V where the write is weakest, are not met at the fast or high-supply crossings, and both are listed in signoff/pending:

- VDDCELL is back at 0.9 VDD only 0.100 ns before WWL falls at FF 1.32 V 100 C with worst-case RC (0.105 ns at ff_high_cold, 0.164 to 0.179 ns at ff_low, ss_high_cold and tt_high_cold), against the 0.2 ns of wtran_restore_lead. The three sd1 delay cells between WAS's fall and WWL's fall shrink to about 0.27 ns at FF 1.32 V while the restore of 16 cells and their wire does not shrink as much. A row assist header twice as wide moved the figure at ff_worst_rc only to 0.122 ns (plain ngspice rerun of that run folder), so the restore is not limited by the header. Every cell is already on its written side by 0.89 VDD or more when WWL falls there.
- A storage node of a cell written 1 rises up to 0.344 V above its well during the droop at FF 1.32 V 100 C with worst-case RC, and 0.307 to 0.310 V at the 1.32 V cold points, against the 0.3 V of wtran_above_well. At 1.32 V the bounded boost still lifts WWL to about 1.55 V, so A2 passes about 1 V to Q while the droop holds VDDCELL near 0.6 V. It stays under the 0.4 V that wstress_well holds over the whole range for the cell's well.

The CI rows run these benches at the corners and temperatures that the specification locks; the records were run once each, on the eight cores of the shared machine, and their CPU time was not recorded.

## The write transient on the power-down design

The power-down state moved the cells' latches onto their own ground VSSL behind a footer, the write drivers' pull-down onto the same ground and their pull-up behind a sleep switch, the header to a thick-oxide device and the wordline clamps to thick-oxide ones. wtran was run again at the five crossings with the same command, on commit 22e6fa3:

| Figure | ff_low | ff_worst_rc | ss_high_cold | tt_high_cold | ff_high_cold |
|---|---|---|---|---|---|
| Smallest Q - QB on the written side as WWL falls (over VDD) | 0.910 | 0.897 | 0.922 | 0.932 | 0.911 |
| Bits written and read back | 48 | 48 | 48 | 48 | 48 |
| VDDCELL back at 0.9 VDD before WWL falls (ns) | 0.177 | 0.101 | 0.166 | 0.165 | 0.109 |
| Storage node above its well (V) | 0.262 | 0.357 | 0.314 | 0.316 | 0.317 |
| Storage node below ground (V) | 0.198 | 0.199 | 0.236 | 0.213 | 0.238 |

Every write still lands and reads back. The two figures listed in signoff/pending move by less than 0.015 V and 0.005 ns, except the rise above the well at ff_worst_rc, 0.357 V against 0.344 V, which stays under wstress_well's 0.4 V.
