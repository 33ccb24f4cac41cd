# Plots

These are the datasheet's plots. Each PNG is drawn by plots.py from the folder of one `signoff sim` run, so every figure on it comes from that run's outputs or from the project's own measurement scripts (smiora.butterfly for the square, smiora.access for clock to Q, smiora.wake for the wake-up). The limits drawn are read from signoff/smiora.limits.toml. `make plots` runs every bench into build/plots and draws all five, one bench after the other with at most three ngspice runs at once, and `make plot-butterfly`, `plot-wm`, `plot-access`, `plot-waves` or `plot-wake` makes one. The picture of the drawn core, sm_array_corner.png, comes from plot_array.py with `make layout-plot`.

The five PNGs below were made by one `make plots` on the design of commit bf6d1be (2026-12-25), which took 22 minutes on the shared machine beside other runs.

| PNG | Command | Bench | Corner | Source | Commit |
|---|---|---|---|---|---|
| rnm_butterfly_fs.png | `make plot-butterfly` | rnm, nominal sample | FS 1.08 V 100 C | schematic | bf6d1be |
| wm_histogram_sf.png | `make plot-wm` | wm, 100 mismatch samples | SF 1.08 V -20 C | schematic | bf6d1be |
| access_temperature_ss.png | `make plot-access` | access at -20, 10, 40, 70 and 100 C | SS 1.08 V | extracted array | bf6d1be |
| waves_tt.png | `make plot-waves` | waves (record outside CI) | TT 1.2 V 25 C | extracted array | bf6d1be |
| wake_ss.png | `make plot-wake` | wake_waves (record outside CI) | SS 1.08 V -20 C | extracted array | bf6d1be |

"Extracted array" means the drawn 16 x 16 array with its precharge row, extracted with capacitance only, inside an otherwise schematic macro. Note that signoff's values.csv labels such runs "schematic" because the rest of the macro is.

## What each plot shows

| PNG | Figures on the plot |
|---|---|
| rnm_butterfly_fs.png | Read and hold butterflies side by side, the largest square drawn in the smaller lobe: 366.3 mV in the Q-high lobe (417.6 mV in the other) for both |
| wm_histogram_sf.png | wm_mv of the 100 samples, mean 594.7 mV, sigma 29.1 mV, mean minus 6 sigma 419.9 mV against the specification's 50 mV, with the delivered WWL taken from where it first reaches 99 % of its peak to 0.1 ns before the write enable falls |
| access_temperature_ss.png | Clock to Q of the slowest bit: 2.231, 2.195, 2.180, 2.150 and 2.133 ns from -20 C to 100 C, against 4 ns and the 2.5 ns stretch line |
| waves_tt.png | Row 5 written with the inverse of its power-up word, read back, then row 10 (holding the inverse) read. Bit 2 is shown: VDDCELL5 drooped ahead of the boosted WWL5 and restored while WWL5 is still up, the cell's Q flipping under the wordline, RBL2, SO2 and Q2, with clock to Q of 1.03 ns (Q2 rising) and 1.24 ns (Q2 falling) |
| wake_ss.png | Release from reset with VDDP discharged and row 9 holding 0xA5C3. SLEEP falls at 25.48 ns, the falling edge at 30 ns turns the header on and VDDP rises, ISO falls at the next rising edge, and Q is right from 38.21 ns, which is 1.273 cycles. The first nanosecond shows the bench's nodes charging from 0 V, because the wake decks start from their initial states without an operating point; they have settled before the first edge at 5 ns |

The read and hold butterflies are the same curves, because RWL only switches the separate read stack and E4's gate on QB draws no current, so the 9T cell's read margin equals its hold margin.

The histogram uses 16 mV bins because the wm deck finds the flip point in steps of its DC sweep, 0.01 of a ramp that raises WWL by 1.6 V. The flip levels of the 100 samples fall on that 16 mV comb, and narrower bins show it.

In wake_ss.png every Q bit reading 0 rises with the bits reading 1, at about 37 ns, and falls at the 38.16 ns that the title gives. The Q latch is open while RBL is still precharged, so Q follows the high RBL until the cell holding 0 has pulled it past the sense trip. That fall sets the wake-up figure. The same pulse, mostly smaller, comes at reads of 0 that follow a Q of 0, and the hazards script counts those that cross half the supply in the function bench (doc/failures/q-pulse-read-zero.md).

## The record decks

waves and wake_waves are typed out by scripts/gen_benches.py like the other whole-macro decks and run only through signoff/records/outside_ci.toml. waves saves what waves_tt.png needs and prints no figure of its own, so `signoff sim` notes that it printed no line 'name = number'. wake_waves has the wake bench's edges and adds CLK, READY, ASLEEP, ISO, HDR_OFF and VDDP to its table, and its post script prints the same wake-up figure as the wake bench (1.2689 cycles in both).

## CPU time

ngspice's "Total analysis time" from the run logs of the `make plots` above:

| Bench | Runs | Seconds, summed | Longest run (seconds) |
|---|---|---|---|
| access (ss, five temperatures) | 5 | 777.7 | 168.2 (40 C) |
| wm (sf, 100 samples) | 100 | 303.8 | 4.4 |
| waves (tt, 51 ns) | 1 | 151.5 | 151.5 |
| wake_waves (ss, 44 ns) | 1 | 142.7 | 142.7 |
| rnm (fs) | 1 | 0.2 | 0.2 |
| Sum | | 1375.9 | |
