# CPU time of the sign-off

CI must land on a 2-core machine inside a 120-minute stop, so the benches are held to 180 CPU-minutes in sum and 20 minutes for any one run, from ngspice's rusage. The function bench decides both, because the function row counts 768 bits read at each of the five corners, and each corner is one whole-macro run of 88 edges. Four attempts are below, and the budget is still not met. The measurements behind each are in doc/ci-time.md.

| Attempt | What changed | Function run | Sum of every bench |
|---|---|---|---|
| 1 | Merges: the wake-up write and the hazards ride on the function bench, the wakewrite and hazards benches went, CLK stops for one cycle instead of three, every whole-macro bench ends one cycle after its last access, and the settled power-down run left CI | 40.6 to 43.7 CPU-minutes a corner | 292.9 CPU-minutes |
| 2 | Solver options (trtol = 20, with and without chgtol = 1e-13) checked against the access and wake figures at ss | not taken: the access time moved by up to 45 ps, and the function transient was about 15 % shorter | unchanged |
| 3 | A profile of the function run. trtol = 20, abstol = 1e-10 and vntol = 1e-4 for the function and power benches only, checked against the default run at ss, and a power bench of 8 measured cycles instead of 20 | 25.8 to 27.9 CPU-minutes a corner (27.9 at ss) | 194.0 CPU-minutes |
| 4 | Q loaded by two sg13g2_inv_1 and 10 fF instead of a kit flip-flop, the model bench's reference on its read block instead of the whole macro, and the access, wake and model benches started from their initial states (uic); the write rows of the third review added on the row slice | 42.1 CPU-minutes at ss, 190.1 over the five corners | 294.8 CPU-minutes; 325.4 of user time for the whole `.ci/run` |

The figures of attempt 1 are from the CI run of commit 7b56391, those of attempt 2 from `signoff sim signoff/smiora.toml BENCH --corner ss` in copies of the project, those of attempt 3 from the CI run of commit 76e5662 (`.ci/run` on a clean clone, 2026-12-25), and those of attempt 4 from the CI run of commit bf6d1be, with `/usr/bin/time -v` around `.ci/run`. The CPU time of a run moves with the load on the machine: the power-down run, whose macro changed only in the clamp switch's width, took 8.7 CPU-minutes in the first of those CI runs and 4.3 in the second, so only part of the fall from attempt 1 to attempt 3 is the options' (18 % of a function run at ss, measured side by side in doc/ci-time.md).

## Why the budget is out of reach

A function run costs its transistor count times its Newton iterations. The deck holds 4918 PSP transistors (the array alone 2400), and at ss it takes about 48000 transient iterations with the kept options, about 550 a cycle, at about 7 us for each transistor evaluated. That is 4918 x 48000 x 7 us, about 28 minutes of device evaluation for one corner, and 2.3 hours for the five; the CI run of attempt 3 measured 27.9 CPU-minutes at ss and 135.2 over the five. The other benches took 58.8 CPU-minutes in the CI run of attempt 3, so the function bench would have to take under 24 minutes a corner for the sum, and under 20 for the per-run cap.

No lever measured here halves a run. The looser options save 18 %, and the 0.2 ns largest step moves a wordline edge by 224 ps. The function row forbids fewer cycles, and the plan loads Q with a kit flip-flop. The operating point with the .ic states is about a minute of each run. What would meet the budget is a cheaper transistor evaluation or fewer transistors in the function deck, for example an array reduced to the rows and columns the bench touches, which the function row, counting bits of the whole macro, does not allow as it stands.

## Attempt 4

The third review held the whole of `.ci/run` to 190 CPU-minutes of user time and named three levers, and each was measured before it was taken (doc/ci-time.md). They saved what they promised on their own benches: the model bench and its fault went from 20.0 to 6.3 CPU-minutes, and the access and wake benches from 7.1 to 5.6. The function bench did not get cheaper with the lighter Q loads: on the design of this landing it took about 10 % more iterations at ss, and each iteration cost more than in the run of commit 4802933 although the deck lost 448 transistors, so the function bench took 190.1 CPU-minutes. The write rows that the review asked for add 60.6 CPU-minutes on the row slice, against 38.9 for the write benches before. The whole run took 325.4 CPU-minutes of user time, about 163 minutes on two cores. The function bench alone is over the 190, and its cost per iteration on this design is the first thing to find.
