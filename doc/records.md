# Records outside CI

These runs are too long for CI, or cover a case that CI's benches do not. Each was run once, with the command beside it; the benches and their rows are in signoff/records/outside_ci.toml. The settled power-down current, the entry current and the retention level's settling were run on the power-down design of this landing (commit 411a58b for the first two, 22e6fa3 for the last). The late wake-up was run on the design of the second landing and not again after the write path and the power-down state changed; the write transient and the margins with fresh seeds were run on the write path of the previous landing.

## Settled power-down current

`make pdcur-settled`, that is `signoff sim signoff/records/outside_ci.toml pdcur_settled --corner ff` (FF 1.32 V 100 C, nominal).

Both macros of the power-down bench (one holding all 0s, one all 1s) are woken from reset with VDDP charged, enter power-down through the sequencer with CLK running, and CLK stops once ASLEEP is up. The run lasts 40 us, and the current is the mean of the last 200 ns, split by consumer as in CI's pdcur bench.

| Figure | Settled run | CI's pdcur bench (1 us from a discharged VDDP) |
|---|---|---|
| Power-down current, all 0s | 192.76 nA | 192.61 nA |
| Power-down current, all 1s | 191.05 nA | 190.90 nA |
| Cells' latches, the worse pattern | 157.49 nA | 157.44 nA |
| Header and its drivers | 23.54 nA | 23.48 nA |
| Read stacks and precharge row, from VDDP | 2.19 nA | 2.13 nA |
| ISO driver | 7.33 nA | 7.30 nA |
| Retention block | 3.98 nA | 3.98 nA |
| Row assists' own | 0.41 nA | 0.41 nA |
| Latches' ground, all 0s / all 1s | 221.0 mV / 228.2 mV | 221.1 mV / 228.2 mV |
| VDDP at the end, all 0s / all 1s | 1.56 mV / 1.60 mV | |
| VDDP drift over the last microsecond | below 1 mV/us (0 to the printed precision) | |
| ASLEEP over VDD at the end | 1.000 | |

The CI figure is within 0.08 % of the settled one, so the 1 us bench reads the settled current, and it stays as CI's row. The CI figures are from `signoff sim signoff/smiora.toml pdcur --corner ff` on the same design. The settled run took 1479 s of ngspice analysis time.

## Current during power-down entry

The same run measures the supply current of each macro from the edge that samples SLEEP to 5 ns after the edge that switches the header off (25 ns), at FF 1.32 V 100 C:

| Figure | Value |
|---|---|
| Mean current over the entry, larger macro | 115.4 uA |
| Peak current during the entry | 1.756 mA |

The bench prints the two figures only; which event sets the peak was not examined. The entry has no access, so both come from the clocked control, the sequencer, the clamps, the header's gate (about 0.77 pC now) and the footer's.

## Retention level settling

`make retention-settle`, that is `signoff sim signoff/records/outside_ci.toml retention_settle --corner ff,ss` (nominal).

The retention deck's two arrays (all 0s and all 1s, each with its row assists, write drivers and retention block, VDDP collapsed) start awake with VSSL at ground, and HDR_OFF rises from a kit buffer at 10 ns. The run lasts 10 ms in steps of at most 0.5 us, and took 2521 s (ff) and 2411 s (ss) of ngspice analysis time.

| Figure | FF 1.32 V 100 C | SS 1.08 V -20 C |
|---|---|---|
| Level at 10 ms, all 0s / all 1s | 221.0 mV / 228.1 mV | 289.0 mV / 267.0 mV |
| Half the final level reached, the slower pattern | 0.96 us | 1.25 ms |
| 90 % of the final level reached, the slower pattern | 2.38 us | 3.08 ms |
| Movement over the last millisecond | below 0.001 mV | 0.028 mV |
| CI's retention bench, operating point, all 0s / all 1s | 221.0 mV / 228.1 mV | 289.1 mV / 267.2 mV |

The level the transient ends at is the one the CI's retention bench finds at an operating point, so that bench reads the settled level. At SS -20 C the array leaks about half a nanoampere, so VSSL takes milliseconds to rise; the cells hold at every level on the way, since their ground only rises.

## Sequencer output loads

`make seqload`, that is `signoff sim signoff/records/outside_ci.toml seqload --corner tt,ss,ff,fs,sf` (nominal), on the circuits of commit e0ba12b, which this record does not change.

The deck hangs on HDR_OFF exactly what the macro does (the header, the retention block, the sleep and hold switches of the 16 write drivers and the 20 fF wire) and on ISO0 the ISO driver with its output wire and the control, then drives each net through 100 ohm with 0.1 ns edges. The charge drawn over 5 ns from each edge, over VDD, is the load that the sequencer's output has to move. The larger edge is given, and the two edges differ by under 1 %.

| Corner | HDR_OFF | ISO0 |
|---|---|---|
| TT 1.2 V 25 C | 103.8 fF | 17.8 fF |
| SS 1.08 V -20 C | 98.6 fF | 16.6 fF |
| FF 1.32 V 100 C | 109.4 fF | 19.1 fF |
| FS 1.08 V 100 C | 101.2 fF | 17.4 fF |
| SF 1.08 V -20 C | 103.6 fF | 17.7 fF |

The sequencer's constraint file (flow/sm_seq/constraint.sdc) times HDR_OFF with 110 fF and ISO with 20 fF, the largest of these rounded up, and the record's two rows hold the figures under those loads.

## Wake-up with SLEEP falling just after a falling edge

`make wake-late`, that is `signoff sim signoff/records/outside_ci.toml wake_late --corner ss` (SS 1.08 V -20 C, nominal).

As the wake bench, but SLEEP falls 0.1 ns after a falling edge, the latest release there is, so the sequencer waits almost a whole cycle for the next falling edge.

| Figure | Value | Limit |
|---|---|---|
| SLEEP falling to correct data | 1.788 cycles (17.88 ns) | at most 2 cycles |
| VDDP over VDD when ISO falls | 0.976 | |

The word read at the first accepting edge was the stored 0xA5C3.

## Write transient with fresh mismatch seeds

`signoff sim signoff/smiora.toml wtran --corner ss --at temp=-20 --seed 4101`, and the same with `--seed 4102` (SS 1.08 V -20 C, 30 samples each, schematic row slice). The seeds are the project's own choice and differ from the ones signoff draws in CI. The CI figures beside them are those of the signoff run in the README, at the same corner and temperature.

| Figure | Seed 4101 | Seed 4102 | CI's samples | Limit |
|---|---|---|---|---|
| Smallest Q - QB on the written side at WWL's fall, over VDD | 0.917 | 0.946 | 0.946 | at least 0.3 |
| Mean of each cell's figure over cells and samples, over VDD | 0.953 | 0.953 | 0.953 | |
| Bits written and read back, fewest in a sample | 48 | 48 | 48 | 48 |
| Write of 1 before WWL falls, least | 0.976 ns | 1.068 ns | 1.149 ns | at least 0 |
| Write of 0 before WWL falls, least | 0.518 ns | 0.525 ns | 0.525 ns | at least 0 |
| WWL down before the falling edge, least | 1.055 ns | 1.038 ns | 1.039 ns | at least 1 ns |
| VDDCELL back at 0.9 VDD before WWL falls, least | 0.324 ns | 0.338 ns | 0.337 ns | at least 0.2 ns |
| Storage node below ground, most | 0.224 V | 0.226 V | 0.218 V | at most 0.3 V |
| Storage node above its well, most | 0.283 V | 0.275 V | 0.275 V | at most 0.3 V |

Before the row assist's sink went from 6 um to 9 um, seed 4101 lost one write of 1: in sample 41010014 cell 0 was 0.07 V on its written side when WWL fell and read back 0, 47 of 48 bits (doc/failures/write-one-weak-droop.md). Seed 4102 wrote every bit with either sink.

## Write and read margins with fresh mismatch seeds

`signoff sim signoff/smiora.toml wm --seed 4103` (SF 1.08 V -20 C) and `signoff sim signoff/smiora.toml rnm --seed 4104` (FS 1.08 V 100 C), 100 samples each on the schematic, beside the CI run's figures at the same corners.

| Figure | Fresh seed | CI's samples | Limit |
|---|---|---|---|
| Write margin: mean, sigma, mean minus 6 sigma | 591.7 mV, 32.9 mV, 394.1 mV | 594.7 mV, 29.1 mV, 419.9 mV | at least 50 mV |
| Delivered WWL over the samples | 1.283 to 1.300 V | 1.282 to 1.298 V | |
| Read noise margin: mean, sigma, mean minus 6 sigma | 368.1 mV, 17.6 mV, 262.8 mV | 368.4 mV, 18.5 mV, 257.4 mV | at least 80 mV |

Both margins keep their limits with a wide spare. The fresh seed's sigma of the write margin is 13 % above the CI samples', which 100 samples allow (the standard error of a sigma from 100 samples is about 7 %).

## Hold margin at the retention level with fresh seeds

`signoff sim signoff/smiora.toml hnm_ret --seed 4105` (100 samples at each corner, seeds other than CI's), on commit d6d6689:

| Corner | Mean | Sigma | Mean minus 6 sigma | CI's seeds |
|---|---|---|---|---|
| FS 1.08 V 100 C | 317.5 mV | 14.9 mV | 227.9 mV | 236.4 mV |
| SF 1.08 V -20 C | 336.0 mV | 11.0 mV | 270.1 mV | 268.2 mV |

Both stay far above the 50 mV goal.
