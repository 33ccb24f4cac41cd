# Records outside CI

These runs are too long for CI, or cover a case that CI's benches do not. Each was run once on the design of this landing (header 36 um), with the command beside it; the benches and their rows are in signoff/records/outside_ci.toml.

## Settled power-down current

`make pdcur-settled`, that is `signoff sim signoff/records/outside_ci.toml pdcur_settled --corner ff` (FF 1.32 V 100 C, nominal).

Both macros of the power-down bench (one holding all 0s, one all 1s) are woken from reset with VDDP charged, enter power-down through the sequencer with CLK running, and CLK stops once ASLEEP is up. The run lasts 40 us, and the current is the mean of the last 200 ns, as in CI's pdcur bench.

| Figure | Settled run | CI's pdcur bench (1 us from a discharged VDDP) |
|---|---|---|
| Power-down current, all 0s | 909.8 nA | 909.6 nA |
| Power-down current, all 1s | 876.3 nA | 881.9 nA |
| VDDP at the end, all 0s / all 1s | 20.4 mV / 30.8 mV | |
| VDDP drift over the last microsecond | below 1 mV/us (0 to the printed precision) | |
| ASLEEP over VDD at the end | 1.000 | |

The CI figure is within 0.02 % of the settled one for the larger pattern (all 0s), so the 1 us bench reads the settled current, and it stays as CI's row. The CI figure is from `signoff sim signoff/smiora.toml pdcur --corner ff` on the same design. The settled run took 1382 s of ngspice analysis time.

## Current during power-down entry

The same run measures the supply current of each macro from the edge that samples SLEEP to 5 ns after the edge that switches the header off (25 ns), at FF 1.32 V 100 C:

| Figure | Value |
|---|---|
| Mean current over the entry, larger macro | 90.2 uA |
| Peak current during the entry | 1.287 mA |

The bench prints the two figures only; which event sets the peak was not examined. The entry has no access, so both come from the clocked control, the sequencer, the clamps and the header.

## Wake-up with SLEEP falling just after a falling edge

`make wake-late`, that is `signoff sim signoff/records/outside_ci.toml wake_late --corner ss` (SS 1.08 V -20 C, nominal).

As the wake bench, but SLEEP falls 0.1 ns after a falling edge, the latest release there is, so the sequencer waits almost a whole cycle for the next falling edge.

| Figure | Value | Limit |
|---|---|---|
| SLEEP falling to correct data | 1.788 cycles (17.88 ns) | at most 2 cycles |
| VDDP over VDD when ISO falls | 0.976 | |

The word read at the first accepting edge was the stored 0xA5C3.
