# CPU time of the sign-off

CI must land on a 2-core machine inside a 120-minute stop, so the benches are held to 180 CPU-minutes in sum and 20 minutes for any one run, from ngspice's rusage. The whole-macro benches take most of it, and the function bench most of those.

## Where the function run's time goes

The runs below are of the function deck of the first landing's netlist (before the boosted write and the drawn array), cut to its first 250 ns at ss, each run alone on one core in plain ngspice with `rusage all`.

| Quantity | Value |
|---|---|
| Accepted timepoints | 3394 (13.6 a nanosecond, about one every 74 ps) |
| Rejected timepoints | 0 |
| Newton iterations | 19541 (5.8 a timepoint) |
| CPU time | 722 s, of which device evaluation (load) is over 90 % |
| Operating point with the .ic states | 58 s of a 60 ns run; 7 s with `uic` |

So a cycle of the whole macro costs about 29 CPU-seconds at ss, and the function bench (about 87 cycles) about 42 CPU-minutes, twice the 20-minute cap. The timepoints are set by the edges, not by the 0.1 ns maximum step, and the iterations by the latches resolving at every edge.

## Levers tried

Each variant changed one line of the same 250 ns run. The shift is the largest change in the 50 % crossing time of any saved node (wordlines, Q, the cells' Q) against the base run, from a waveform comparison of the two runs.

| Variant | CPU s | Timepoints | Iterations | Largest crossing shift |
|---|---|---|---|---|
| base: reltol 1e-3, trapezoidal, step 0.1 ns | 722 | 3394 | 19541 | |
| itl4 = 40 | 706 | 3394 | 19541 | not compared |
| largest step 0.2 ns | 695 | 2759 | 18996 | 221 ps |
| chgtol = 1e-13 | 511 | 2981 | 16303 | 122 ps |
| reltol 2e-3 | 519 | 3078 | 16729 | 70 ps |
| trtol = 20 | 506 | 3005 | 16164 | 66 ps |
| trtol = 20, reltol 2e-3 | 529 | 2981 | 16277 | not compared |
| trtol = 20, abstol 1e-10, vntol 1e-4 | 556 | 3005 | 15377 | not compared |
| trtol = 20, largest step 0.2 ns | 483 | 1989 | 14748 | 521 ps |

On a 77 ns wake-up write at ss (first landing's netlist), Gear integration took 13 % more CPU than trapezoidal (215 s against 190 s), and a largest step of 0.5 ns cut the timepoints from 978 to 256 and the CPU time from 176 s to 122 s, at 19.5 iterations a point against 4.4. Its waveforms were not compared.

No option was adopted on that netlist, because the cheaper variants move wordline and cell edges by 66 ps or more and none was checked against the function, access and wake figures at ss.

## Options checked against the figures at ss

On the boosted netlist with the extracted array, the access and wake benches ran at ss with the default options and with two variants (`signoff sim signoff/smiora.toml BENCH --corner ss`, in separate copies of the project, eight runs sharing eight cores). The CPU time is ngspice's analysis time from rusage.

| Variant | access -20 C: CPU s, clock to Q | access 100 C: CPU s, clock to Q | wake: CPU s, cycles, VDDP at ISO |
|---|---|---|---|
| default: reltol 1e-3, trapezoidal | 162.9, 2.2397 ns | 138.4, 2.1386 ns | 138.6, 1.2772, 0.9644 |
| trtol = 20 | 150.3, 2.2761 ns | 128.2, 2.1835 ns | 142.7, 1.2761, 0.9649 |
| trtol = 20, chgtol = 1e-13 | 139.2, 2.2565 ns | 114.9, 2.1572 ns | 141.9, 1.2804, 0.9633 |

The function bench ran at ss with the same three variants. Its transient ended after about 38 minutes with the default options and about 32.5 minutes with either variant (the wall time to the end of the transient, one run a core), but none printed its figures: the VDDP watch of that version never finished (doc/failures/function-watch-nested-max.md), so the function figures of the variants were not compared.

No option is kept. trtol = 20 moves the access time by 36 ps to 45 ps (about 2 %) and saves 8 % of the access run and nothing of the wake run; with chgtol as well the access time moves by 17 ps to 19 ps, and neither variant saves more than about 15 % of the function transient, so neither brings a function run near 20 minutes. In the access bench the operating point with the .ic states took 78 s of the 163 s (353 of 2744 iterations), so the short whole-macro benches spend half their time before the first timepoint.

## Profile of the boosted netlist

The function deck of the boosted netlist with the extracted array was cut to its first 216 ns at ss and run in plain ngspice with `rusage all`, one line changed a run, with 6 to 12 runs sharing the eight cores. The shift is the largest change in the 50 % crossing time of a wordline, Q or a cell's Q against the run it is compared with.

| Run | Transient iterations | Accepted and rejected timepoints | Transient CPU s |
|---|---|---|---|
| base: reltol 1e-3, trapezoidal, step 0.1 ns | 16169 | 2961, 405 | 753 |
| Q loaded with inv_1 instead of the kit flip-flop | 15417 | | 669 |
| trtol = 20 | 13367 | 2599 | 637 |
| trtol = 20, chgtol = 1e-13 | | | 665 |
| A: inv_1 loads and trtol = 20 | 13615 | | 620 |
| A with abstol = 1e-10 and vntol = 1e-4 | 12926 | | 608 |
| A with reltol 2e-3 | 13001 | | 617 |
| A with a largest step of 0.2 ns | 12393 | 1730 | 573 |
| Gear integration | 15376 | | 712 |

The base run and the one with inv_1 loads already differ by up to 78 ps on the falling edges of WWL, so that is the spread of the default run itself. trtol = 20 moves edges by up to 75 ps against the base, and abstol and vntol move A's waveforms by less than 1 ps. The 0.2 ns step moves a falling WWL edge at 19.2 ns by 224 ps, so it was not taken.

Between edges the timepoints sit at the 0.1 ns largest step, about 60 a cycle at about 1.4 iterations each, and each active point costs about 10 iterations. An iteration costs about 40 ms with the machine loaded (33 ms alone), about 7 us for each of the deck's 4918 PSP transistors: the array 2400, the control 630, the row decoder 491, the sequencer 280 and the bench's 16 kit flip-flops on Q 512. The PSP model is compiled through OSDI, with no limiting of the junction steps, and ngspice asks it for the operating-point and noise quantities at every evaluation. The cost of a run is thus the transistor count times the iterations, and no option changes either by a factor of two. The flip-flops stay as Q's load, because the plan's verification loads Q with a kit flip-flop and 10 fF.

## Options kept for the function and power benches

The function and power benches run with trtol = 20, abstol = 1e-10 and vntol = 1e-4 on top of the default reltol 1e-3 and trapezoidal integration. Their figures are bits read, wordline, bitline and VDDP levels, and an average power, none of them an edge time. The access and wake benches, whose figures are times, keep the defaults. Both options were compared at ss with `signoff sim signoff/smiora.toml BENCH --corner ss`, in separate copies of the project, four runs sharing the eight cores with the row-slice runs.

| Figure | function, defaults | function, kept options | power, defaults | power, kept options |
|---|---|---|---|---|
| Bits read correct, of 768 | 768 | 768 | | |
| Wake-up write, bits read back | 16 | 16 | | |
| Lowest VDDP under a write wordline, over VDD | 0.96969 | 0.96963 | | |
| The same for the wake-up write | 0.97679 | 0.97688 | | |
| Unselected wordline peak, over VDD | 0.0280 | 0.0258 | | |
| Lowest precharged RBL reading 1, over VDD | 0.99934 | 0.99933 | | |
| Stray Q crossings, wordlines missing | 0, 0 | 0, 0 | | |
| ASLEEP over VDD during power-down | 1 | 1 | | |
| Active power | | | 200.49 uW | 201.84 uW |
| Accepted and rejected timepoints | 11848, 1513 | 10512, 3 | 1954, 239 | 1749, 0 |
| Newton iterations | 61564 | 48163 | 10437 | 8324 |
| CPU time (ngspice's total analysis time) | 2458.8 s | 2003.8 s | 570.1 s | 484.6 s |

The options save 18 % of the function run and 15 % of the power run, mostly through the rejected timepoints that trtol = 20 removes. Every function figure agrees: the same bits, VDDP within 0.0001 VDD, and unselected wordline peaks 0.0022 VDD (2.4 mV) apart against a limit of 0.1 VDD. The power figure moves by 0.7 %. The power runs are of the shorter power bench below.

## The operating point and pdcur

Every whole-macro run starts from an operating point with the .ic states of the array, VDDP and the sequencer. For the power-down deck (two macros) at ff it took 421 iterations and 285 s (plain ngspice, the composed deck with a 10 ps transient, seven runs on the eight cores), against 27 s for its 1 us transient (208 timepoints, 414 iterations), so the power-down bench cannot be shortened usefully. One pdcur run at ff with extra windows gave a mean current of 908.9 nA over 100 to 300 ns, 909.2 nA over 300 to 500 ns and 909.6 nA over 800 to 1000 ns (the bench's window) for the all-0s macro, against 909.8 nA settled (doc/records.md), so a shorter window would read the same figure but save only part of the 27 s. Skipping ngspice's first Newton attempt (`noopiter`) took the operating point to 320 iterations and 208 s, and source stepping instead of gmin stepping failed after 828 iterations. `noopiter` would save about a quarter of the operating point of each of the ten whole-macro runs, a few minutes in all, and it was not compared against the figures, so it is not used.

## What changed

- The wake-up write (an all-ones word at the first accepting edge after release from a discharged VDDP) rides on the function bench, which already starts from a discharged VDDP, and its bench went.
- The hazards ride on the function bench too, at every corner: it writes the hazards' unique rows (a walking one, inverted on odd rows) and their inverse instead of a checkerboard, presents a write and a read at the two edges after the power-down request, and saves the wordlines, read bitlines and Q for smiora.hazards. The hazards bench (42 cycles at tt, ss and ff) went, and the function bench kept its 88 edges.
- CLK is a pulse source, two in series where the function bench stops it.
- The function bench stops CLK for one cycle instead of three during power-down, and every whole-macro bench ends one cycle after its last access instead of carrying an idle edge.
- The settled power-down run is a record outside CI (doc/records.md).
- The power bench writes six words and reads six other rows, and measures 8 cycles after four warm-up cycles instead of 20.
- The function and power benches run with the options above.

## The budget now

In the CI run of commit 76e5662 (README, 2026-12-25) the benches took 194.0 CPU-minutes in sum, against 292.9 in the CI run of commit 7b56391. The function bench took 25.8 to 27.9 CPU-minutes a corner (27.9 at ss), 135.2 over its five corners, and the other benches 58.8; the whole of `.ci/run` took 29.5 minutes on 8 cores. Part of the fall is the machine's load and not the design or the benches: the power-down run, whose macro changed only in the clamp switch's width, took 8.7 CPU-minutes in the first run and 4.3 in the second, and the access runs 6.2 and 4.0. The options above save 18 % of a function run when both are measured side by side.

In the CI runs of commits cb6d543 and 4802933 (README, 2026-12-25) the same benches took the same time within a few percent (function 134.7 and 140.4 CPU-minutes, 28.0 and 29.2 at ss), and the real-number model's bench was added. It runs at every corner, and each run simulates two short blocks (46 to 69 CPU-seconds over both runs) and the access bench's deck on the whole macro as its reference (115 to 156 CPU-seconds), 16.5 CPU-minutes over the five corners. Its planted fault reruns it at ss (3.5 CPU-minutes). The sum is 222.8 CPU-minutes in the run of 4802933 (215.3 in that of cb6d543), and the whole of `.ci/run` took 35.9 minutes on 8 cores (34.9), with the three planted faults running for 232 s after the benches. The reference is two thirds of the model bench's cost, and the specification asks for it at every corner, since the model is compared with the transistors there.

The budget is still not met: the sum is 43 minutes over 180, every function run is over 20 minutes, and the CI run took 5.9 minutes more than the 30 aimed at. It stays open in signoff/pending, with its three attempts in doc/attempts/ci-budget.md. The whole CI was not run on a 2-core machine; at 223 CPU-minutes its benches alone would take about 111 minutes of the 120-minute stop there.


## Levers of the third review

The third review held the whole of `.ci/run` to 190 CPU-minutes of user time, because a later machine may have two cores and CI stops at 120 minutes, and named three levers. Each was measured before it was taken.

Q's load. The benches loaded each Q with a kit flip-flop (sg13g2_dfrbpq_1, 32 transistors) and 10 fF. No figure of a whole-macro bench is Q's capture by a register: the function bench compares Q with the written words at each edge, and the access bench times Q's crossing. Q now drives 10 fF and two sg13g2_inv_1, one for the register's D input and one for its clock input, which in sg13g2_dfrbpq_1 is an inv_1. That is 64 transistors on Q instead of 512, and 4470 in the function deck instead of 4918.

The model bench's reference. The model bench ran the access bench's deck on the whole macro at every corner as the transistor figure, two thirds of its cost. The read block that the model bench already simulates (control, decoder, the farthest row and column of the extracted array with the loads of the rest, sense and Q with the same loads) now gives that figure, taken as the access bench takes tca. At ss it read 2.2131 ns (`signoff sim signoff/smiora.toml model --corner ss`), against 2.2309 ns from the access bench's deck at SS 1.08 V -20 C, 0.8 % apart (doc/model.md). The read block ran 83.5 s and the column block 14.4 s in that run, where the whole-macro reference had taken 115 to 156 s on top of the blocks.

Starting from the initial states. ngspice's `uic` starts the transient from the .ic states and the sources without an operating point, and every node without a state starts at 0 V and charges from the sources within the first nanoseconds, long before the first edge that any figure uses. Measured at ss:

| Bench | Figure, with the operating point | Figure, with uic | Analysis time, with / with uic |
|---|---|---|---|
| access, SS 1.08 V -20 C (plain ngspice) | tca 2.230869 ns | 2.230867 ns | 107.3 s / 59.2 s |
| wake (`signoff sim ... wake --corner ss`, two copies of the project) | 1.27551 cycles; VDDP 0.97801 VDD at ISO | 1.27258 cycles; 0.97809 VDD | 246.0 s / 134.7 s |
| model, read block (`signoff sim ... model --corner ss`, two copies) | tca 2.2131 ns | 2.2131 ns | 88.6 s / 83.5 s |

The wake figure moved by 0.003 cycles (29 ps) against its limit of 2 cycles, and the others by less than a picosecond, so the access, wake and model benches start from their initial states. Skipping ngspice's first Newton attempt instead (`noopiter`) took the access run to 88.4 s. The function and power benches were left with the operating point: it is about a minute of a run of about half an hour, and their VDDP and wordline figures were not compared. The power-down bench was left too, because its figure is a leakage after 1 us and it belongs to the power-down work. The row-slice decks spend about 12 % of a run in the operating point, and with uic every VDDCELL and bitline would start at 0 V, so they keep it.

## The budget at the third landing

In the CI run of commit bf6d1be (README, 2026-12-25) the benches took 294.8 CPU-minutes in sum and the whole of `.ci/run` 325.4 CPU-minutes of user time, measured with `/usr/bin/time -v` on a clean clone with an empty HOME; it took 44:48 on 8 cores, the first 12 minutes beside three runs of `make plots`. The levers above took the model bench from 16.5 to 5.4 CPU-minutes and its planted fault from 3.5 to 0.9, and the access and wake benches from 7.1 to 5.6. The write benches grew from 38.9 to 60.6 CPU-minutes: wtran's slice carries the drawn array's wiring and measures every cell (0.6 CPU-minutes a run against 0.4), wstress runs at 20 points instead of one, and wwake is new.

The function bench took 190.1 CPU-minutes against 140.4 in the run of commit 4802933, and 42.1 minutes at ss against 29.2. At ss it took 53213 transient iterations against about 48000 before, so the design of this landing (the write chain of twelve delay cells and the restore under the wordline, with A2 at 0.8 um in the redrawn array) costs about 10 % more iterations, and each iteration took 43.8 ms against about 36 ms, although the deck has 448 transistors fewer. The power-down bench took 15.3 CPU-minutes against 4.5, almost all of it in the operating point (885 s for 305 iterations). Run side by side on the idle machine, the power-down deck of commit 8cf8181, before Q's load changed, and that of this landing took 760.6 s and 664.7 s of analysis time, and read 961.05 nA and 961.39 nA. So the power-down bench's cost, and its current's rise from the 909.6 nA of commit 4802933, came with the changes between commit 4802933 and commit 8cf8181 (A2 at 0.8 um, the write path without the clamp and the redrawn array), not with Q's load. Why an iteration costs more on that design was not found.
