Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed. Each finding below has the fix that the design carries, or the reason there is none, and the test or run that covers it with its result. "signoff run" is the CI run of ``signoff run signoff/smiora.toml`` on a clean clone of commit 4802933 (2026-12-25) for the first two reviews, whose figures for the benches of the earlier runs (commits 76e5662 and cb6d543) are the same, and that of commit bf6d1be, the run of the README's results, for the third; "signoff sim" is a single bench at one corner, run while designing. Every figure is from the schematic, except those of benches that hold the drawn array (access, ratio and the whole-macro benches), which simulate its extraction.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - O1
     - The old row's wordline pulses at a rising edge while the address flip-flops change, and a complementary write to the next row flips its bits.
     - high
     - EN, WE, A and D pass through latches that are open while CLK is low. The latches also reopen only after CLKW falls, once every wordline is down (see the falling-edge note in doc/failures).
     - function bench at every corner: rows of a walking one inverted on odd rows, so consecutive rows differ in 14 bits, then their inverse, and the peak of every unselected wordline. signoff run: unselected wordlines peaked at 0.026 to 0.062 VDD over the five corners (highest at fs) (limit 0.1 VDD), and every accepted access raised its wordline.
   * - O2
     - Q came back inverted.
     - high
     - The cell stores D at Q, the keeper's gate is SO and Q is the inverse of SO.
     - function bench: a pattern unique to each row and its inverse read back exactly. signoff run: 768 of 768 bits at every corner.
   * - O3
     - Q glitches at the start of a read, and a first-crossing access time passes a slow macro.
     - medium
     - The Q latch opens on the delayed clock, after RWL is up. The access time is taken at Q's last crossing before CLK falls and is void on a second crossing.
     - tests/test_access.py (a glitching Q must fail, passes); access bench at ss, -20 C and 100 C. signoff run, extracted array: 2.215 ns at -20 C and 2.116 ns at 100 C, each a single crossing. The fix does not cover a read of 0 that follows a Q of 0. The latch then opens before the sense output trips, and Q pulses inside the high phase before it settles (doc/failures/q-pulse-read-zero.md). The function bench prints the pulses that cross half the supply: 1 at tt, ff and fs and 2 at ss and sf in the signoff run, the first read after wake-up among them. The figure has no row, and the item is listed in signoff/pending.
   * - O4
     - The precharge restart races the Q latch at the falling edge.
     - medium
     - The Q latch closes at the falling edge, and the precharge returns on the delayed clock CLKD, after every RWL is low.
     - function bench at every corner: Q crossings outside a read's high phase and the power-down clamp. signoff run: no stray crossing at any corner, and the lowest precharged RBL during reads that follow reads was 0.9993 VDD.
   * - O5
     - The RBL stage of the access budget was short.
     - low
     - Budgeted at 0.8 ns with a cell current of at least 19 uA.
     - access bench prints RWL to SO. signoff run, extracted array: 1.128 ns at ss -20 C and 1.036 ns at ss 100 C, above the 0.8 ns budget, while the whole read stays at 2.215 ns against the 2.3 ns budget. The model bench splits the read at every corner (doc/model.md). signoff run at ss: C_RBL 23.9 fF (at most 25, project row rbl_capacitance) and a read current of 24.5 uA (at least 19, project row read_current), with the keeper at 10.6 % of it, a little over the tenth of the budget, which no row holds.
   * - L1
     - A user that stopped CLK on READY low left VDDP powered.
     - high
     - ASLEEP rises with HDR_OFF, and CLK may stop only while READY or ASLEEP is high.
     - sm_seq has ASLEEP. The function bench checks ASLEEP in its power-down, with CLK stopped for one cycle. signoff run: ASLEEP at 1.00 VDD at every corner. The sequencer's testbench (seqbench, doc/seqbench.md) holds CLK low and high while READY is high, while asleep with SLEEP falling during the hold, and between R0 and R1, and checks every output against the plan's handshake on the RTL and the synthesised gates. signoff run: 0 failures.
   * - L2
     - Wake-up counted from SLEEP falling took 2 cycles plus the access time.
     - high
     - Wake-up is sampled on the falling edge, and ISO falls at the next rising edge, which accepts the first access.
     - wake bench at ss, VDDP from 0 V, SLEEP from a kit flip-flop. signoff run: 1.269 cycles. With SLEEP falling 0.1 ns after a falling edge, 1.788 cycles (doc/records.md, ``make wake-late``).
   * - L3
     - The Q stage and the precharge driver fought their clamps, and VDDP stalled at 83 to 89 % of VDD.
     - medium
     - The Q stage is a NOR with ISO, the precharge gate is a NOR of the request and ISO on VDD, and the wordline enables are gated by ISO inside VDDP. The sense latch is also reset while ISO is high, so Q stays low after wake-up until the first read.
     - wake bench prints VDDP over VDD when ISO falls. signoff run: 0.976 at ss. The latches cannot be preset to 1 in that bench because VDDP starts at 0 V, so they come up in the reset state that ISO forces. The current during power-down entry at ff is 90.2 uA on average and 1.287 mA at its peak (doc/records.md, ``make pdcur-settled``).
   * - L4
     - The last read before power-down lost its data 0.2 ns after the next edge.
     - medium
     - ISO rises at the falling edge after E1.
     - function bench: the last read is taken at the edge that samples SLEEP and checked at the next edge, with a kit flip-flop on each Q. signoff run: 768 of 768 bits at every corner.
   * - L5
     - A transient after entry reads the power-down current low.
     - medium
     - pdcur starts asleep from reset with CLK held and VDDP at 0 V, both stored patterns, the mean of the last 200 ns of 1 us.
     - pdcur at ff. signoff run: 909.6 nA, the all-0 pattern being the larger. The settled run, 40 us through the sequencer's entry, gave 909.8 nA (doc/records.md, ``make pdcur-settled``), so the 1 us bench reads the settled current.
   * - B1
     - A 0.6 VDD cell-supply droop cannot give 50 mV of write margin at mean minus 6 sigma.
     - high
     - A droop held by the row assist while WAS or WWL is high, the n-well of L1 and L2 on VDDCELL, and a boosted WWL (doc/attempts/write_margin.md, attempt 3).
     - wm at sf, 100 mismatch samples. signoff run: mean 422.4 mV, sigma 30.8 mV, mean minus 6 sigma 237.4 mV (limit 50 mV). The function bench writes every word at every corner.
   * - B2
     - The write margin bench drove WWL from VDD while the macro drives it from VDDP.
     - medium
     - wm drives WWL at 0.95 VDD, and the function bench prints the lowest VDDP while any WWL is high.
     - vddp_active row at every corner. signoff run: 0.958 to 0.970 VDD over the five corners (lowest at fs).
   * - B3
     - CI closes only if a function run takes 10 minutes or less.
     - medium
     - Planted faults aim at short benches, every whole-macro bench sets minutes, and the function run's time is measured. The function bench stops CLK during its power-down.
     - signoff run: the function run took 26.4 to 29.2 CPU-minutes a corner, over the 10 minutes, and the whole of .ci/run 35.9 minutes on 8 cores, over the 30-minute aim (it was 29.5 minutes before the model bench). Not fixed (R5).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - Sweeping WBL for a write of 1 counts A2's threshold as margin, so cells that cannot be written pass the row.
     - high
     - The wm bench writes a 1 by sweeping WWL with WBL held at 0.95 VDD, and the margin is 0.95 VDD minus WWL at the flip. The case held further than stated: no static sweep sees the dynamic write of 1 at the slow NMOS corners, so the function bench at every corner is the real check.
     - wm at sf, and function at every corner. signoff run: wm mean minus 6 sigma 237.4 mV at sf, function 768 of 768 bits at every corner. The wordline write margin of the boosted write takes the write of 1 as WWL swept with WBL driven, from the held droop, and its ranking of the transient's failures is rough (R2).
   * - S2
     - An access refused by READY during power-down entry is still carried out.
     - high
     - EN is ANDed with READY ahead of its latch, so an access accepted at E0 completes and one presented at E1 never reaches a wordline.
     - function bench at every corner: a write and a read presented at E1 and E2, then every word read after wake-up, and no Q crossing outside an accepted read. signoff run: 768 of 768 bits and no stray crossing at every corner. The sequencer's testbench presents a read and a write at every edge near entry and wake-up and checks on the model which were accepted, on the RTL and the gates. signoff run: 0 failures.
   * - S3
     - The first write after wake-up can pull VDDP below the 0.95 VDD that the write margin assumes.
     - medium
     - Before the fix, the lowest VDDP under a write wordline was 0.945 VDD at tt, where the input latches reopened under the wordline. They now reopen after CLKW falls (doc/failures/macro-falling-edge-race.md).
     - the function bench at every corner starts with an all-ones write at the first edge after release from a discharged VDDP, with rows for the lowest VDDP over VDD and the bits read back. signoff run: 0.962 to 0.977 VDD over the five corners (lowest at ff); the word read back at every corner.

Review of the revised write path and the CI budget
--------------------------------------------------

The write path and the CI budget were revised after the first landing and reviewed again (R1 to R5). "wtran", "wstress" and "wm" are the benches of those names in signoff/smiora.toml; "R2 study" is the run described under R2.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The boost that SS needs is more than FF allows.
     - high
     - The n-well of L1 and L2 is the row's VDDCELL, the droop is held while WAS or WWL is high, A2 is 0.5 um, and a clamp of three PMOS diodes, switched in by an 8 um NMOS, limits the boosted rail at fast and hot corners, so the boost reaches about 1.55 V at SS 1.08 V -20 C and stays under 1.6 V at FF 1.32 V 100 C.
     - wtran at ss (-20 C and 100 C) and sf, 30 mismatch samples each, and wstress at ff. signoff run: every sample wrote its 1s and 0s before WWL fell, the smallest spare of a write of 1 0.851 ns at ss and 0.837 ns at sf, 48 of 48 bits at each; the highest gate voltage of the boost, the WWL drivers and A2 1.532 V at ff (limit 1.6 V). At the crossing FF 1.32 V 100 C with worst-case capacitors it was 1.604 V with a 4 um clamp switch, over the limit, and is 1.562 V with the 8 um switch (doc/crossings.md, doc/failures/boost-stress-worst-caps.md).
   * - R2
     - A wordline write margin taken with VDDCELL restored does not track the write.
     - high
     - The margin is taken with the row in its held droop (wm), and the restored state is never the margin's state.
     - R2 study: benches/wm.sp and benches/wslice.sp in plain ngspice at SF 1.08 V -20 C on the same 30 mismatch seeds, once as designed and once with the boost capacitor cut to 81 um2 so that some samples fail; the harness that paired the seeds was a scratch script and is not committed. As designed no sample failed, and the sample with the least time to spare writing a 1 had the lowest write-1 margin (rank correlation of margin and spare time 0.56 for writing 1, 0.37 for writing 0). With the smaller capacitor 17 of 30 samples failed to write a 1 in time; 14 of the 17 lowest write-1 margins were failures, and the failures' margins (217 to 327 mV) overlapped those of the samples that wrote (267 to 341 mV). The definition was adopted, and the rough ranking is listed in signoff/pending. wm at sf in the signoff run: mean 422.4 mV, sigma 30.8 mV, mean minus 6 sigma 237.4 mV (limit 50 mV).
   * - R3
     - At SS 100 C the restore arrives as WWL falls, and writes of 0 fail.
     - high
     - The write is one self-timed pulse of five delay cells from the rising edge. WAS rises one delay cell before WWL and falls one delay cell after it, and the assist also holds the droop while WWL is high, so the restore follows WWL down.
     - wtran at ss -20 C and 100 C with 30 mismatch samples, and a write of 0 in every crossing run (doc/crossings.md). signoff run: WWL down at least 1.301 ns before the falling edge (limit 1 ns), the restore starting at least 0.281 ns after WWL is down and ending at least 5.639 ns before the next rising edge, and every write of 0 landing with at least 0.985 ns to spare.
   * - R4
     - A boosted node's well on the unselected wordline forward-biases the driver.
     - medium
     - The WWL decoders (NAND3 and driver) run from the boosted rail VBST with their n-wells on it, so an unselected driver's gate rises with the rail; every other boost device has its well at its highest p+ node, and the cell well's bounded forward bias is the only exception.
     - wstress at ff prints the largest p+ to n-well forward bias from node voltages, and the function bench at every corner the peak of every unselected wordline, boosted or not. signoff run: largest forward bias 0.278 V (limit 0.4 V, the cell well's); unselected wordlines peaked at 0.026 to 0.062 VDD over the five corners (highest at fs).
   * - R5
     - The CI budget was already exceeded by the measured run.
     - medium
     - The cost of a cycle was measured (doc/ci-time.md), the wake-up write rides on the function bench, CLK is a pulse source, every macro bench ends one cycle after its last access, and the hazards ride on the function bench at every corner, so the hazards bench went. The function and power benches run with looser truncation, and the power bench measures 8 cycles instead of 20.
     - signoff run: 222.8 CPU-minutes summed over every bench (limit 180), of which the model bench and its planted fault take 19.9, and the longest run 29.2 minutes (function at ss, limit 20) (README); the run of commit cb6d543 took 215.3, that of commit 76e5662 194.0 and the one before it 292.9, part of that difference being the machine's load. trtol = 20, abstol = 1e-10 and vntol = 1e-4 are kept for the function and power benches, whose figures agree with the default run at ss and which they make 18 % and 15 % cheaper; the access and wake benches keep the defaults, because trtol = 20 moved the access time by up to 45 ps (doc/ci-time.md). Not met after three attempts (doc/attempts/ci-budget.md): a function run costs its 4918 transistors times its Newton iterations, and no checked lever halves either. Listed in signoff/pending.

Third review: the second landing
--------------------------------

The second landing was reviewed again: the write transient with mismatch seeds other than the project's, blocks at crossings of the specification's ranges that the crossings record had not covered, the power-down current split by consumer, and a review of the plan's new sections (D1 to D6, P1 to P5). "wtran", "wstress", "wwake" and "wm" are the benches of those names in signoff/smiora.toml, and "signoff run" is the CI run on a clean clone of commit bf6d1be (2026-12-25). D6, P2 and P4 (the power-down current) are in the next section. D4 (the input hold and READY) and P5 (the VDDC pin of the drawn macro) are not covered here: they belong to the work on the interface timing and the drawn macro, and no run was made for them.

The restore moved under the wordline. R3's fix had the restore follow WWL down, so a cell's write of 0 was decided once WWL was already off, by the restore alone (D1). The row assist now restores VDDCELL while WWL is still up: WAS falls five delay cells after WWL rises and WWL three cells after that, so every cell written 1 is past its trip before the restore, and L2 lifts QB of every cell written 0 while A2 still holds its Q low. The restore rows keep R3's intent with the sign turned: VDDCELL back at 0.9 VDD at least 0.2 ns before WWL falls (wtran_restore_lead), and WWL down at least 1 ns before the falling edge (wtran_wwl_lead).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D1
     - At SS -20 C the write of 0 is decided by the restore, not by the wordline, and mismatch sends some cells back to 1.
     - high
     - The restore under the wordline above. WAS leads WWL by four sd1 delay cells, so QB of a cell holding 1 follows the droop down before A2 lifts Q; A2 is 0.8 um; the row assist's lift diode is 6 um at 0.13 um and its sink 9 um at 0.5 um, so the droop is fast and held near 0.41 V (doc/failures/write-zero-decided-by-restore.md, write-one-qb-stranded.md, write-one-weak-droop.md).
     - wtran at SS 1.08 V -20 C and 100 C and SF 1.08 V -20 C, 30 samples each, writing from row 0 holding 0xFFFE: 0x0001, 0xFFFE and 0xFFFF, so most of the row flips one way and then the other while cell 0 goes the opposite way, with Q - QB of all 16 cells at WWL's fall and every cell's flip time. signoff run: every cell on its written side by 0.926 VDD or more (SS 100 C), 0.946 (SS -20 C) and 0.949 (SF), limit 0.3; each cell's figure has a mean of 0.953, 0.938 and 0.954 VDD and a sigma over the samples of 0.002; 48 of 48 bits; every write of 1 at least 0.873 ns and every write of 0 at least 0.525 ns before WWL falls; no storage node more than 0.218 V below ground or 0.290 V above its well (limit 0.3 V, the latter at SS 100 C). With fresh seeds 4101 and 4102 (30 samples each at SS -20 C, doc/records.md) the 6 um sink lost one write of 1 in 30; with the 9 um sink both seeds wrote every bit, on the written side by 0.917 and 0.946 VDD.
   * - D2
     - The boosted wordline passes 1.6 V at 1.32 V and -20 C.
     - high
     - The kick is bounded by the boost capacitor's ratio to the rail's load: 7.6 um square, about 87 fF, with the selected WWL and its 14.5 fF of wire on the rail, so the kick is about 0.2 VDDP wherever the PMOS thresholds are. The clamp is gone (doc/failures/boost-clamp-cold.md, doc/attempts/boost-bound.md, seven attempts).
     - wstress at every corner at 1.08 V and 1.32 V and at -20 C and 100 C, writing 0xFFFE over 0x0001, the word that kicks the rail highest. signoff run: highest gate voltage 1.584 V at SS 1.32 V -20 C (limit 1.6 V), largest forward bias 0.363 V at FS 1.32 V 100 C (limit 0.4 V). FF 1.32 V 100 C with worst-case capacitors in the crossings record: 1.532 V, where the clamp had read 1.604 V (doc/crossings.md). wtran, wm and function keep their limits (D1, D3, and the function row in the README).
   * - D3
     - The write margin is overstated by about 40 to 55 mV, because the plateau ended where WWL first dropped below 90 % of its peak.
     - medium
     - smiora.writetrip ends the window 0.1 ns before the write enable falls through half its level, and opens it where WWL first reaches 99 % of its peak, so the delivered level is the lowest WWL while the wordline is up. Opening at the peak itself refused the SS crossings, where the plateau creeps up until the enable falls (doc/failures/wm-window-creeping-plateau.md).
     - Tests with known answers: a plateau that droops to 85 % of its peak, a short overshoot before the plateau, each in both orders of the write-0 and write-1 margins, and a plateau that creeps up to its peak; the earlier tests stay. wm at SF -20 C, 100 samples, signoff run: mean 594.7 mV, sigma 29.1 mV, mean minus 6 sigma 419.9 mV (limit 50 mV), delivered WWL 1.282 to 1.298 V. The larger margin against the second landing's 422.4 mV mean is A2 at 0.8 um, and the old window's figures are not comparable.
   * - D5
     - The first access after wake-up starts about 0.37 ns later, so a write there ends closer to the falling edge.
     - low
     - None needed: the write chain leaves the margin at SS 100 C.
     - wwake: the row slice releases ISO as at wake-up and writes at the first edge, at SS 1.08 V -20 C and 100 C. signoff run: WWL down 1.116 ns (-20 C) and 1.170 ns (100 C) before the falling edge (limit 1 ns), every cell on its written side by 0.941 VDD or more (limit 0.3).
   * - P1
     - The CPU budget is not reached by the levers the plan names.
     - high
     - Q loaded by 10 fF and two sg13g2_inv_1 instead of a kit flip-flop, the model bench's reference taken on its read block instead of the whole macro, and the access, wake and model benches started from their initial states without an operating point (doc/ci-time.md). The new rows run on the row slice.
     - The CPU table of the README and `/usr/bin/time -v` around the clean-clone `.ci/run`. signoff run: 325.4 CPU-minutes of user time for the whole run (limit 190), 294.8 in sum over the benches (limit 180), the function run at ss 42.1 minutes (limit 20). The levers saved 15.2 CPU-minutes on the model, access and wake benches, the write rows added 21.7 over the write benches before, and the function and power-down benches took 60.5 more on the new design for reasons not yet found. Not met after four attempts (doc/attempts/ci-budget.md); listed in signoff/pending.
   * - P3
     - A boost that scales with the supply goes over 1.6 V, and one that shrinks needs a reference.
     - high
     - A fixed kick fraction of about 0.2 VDDP, bounded by the capacitor ratio, and the write of 1 closed by A2 at 0.8 um and a deeper, earlier droop rather than more kick.
     - wstress and wtran as in D1 and D2. signoff run: WWL peaks at 1.280 to 1.315 V at SS and SF 1.08 V -20 C, and every write completes under it; 1.584 V at most over the whole range.

Power-down state
----------------

D6, P2 and P4 of the third review were taken up with the power-down current. The power-down state is now designed consumer by consumer, and the power-down bench (pdcur) splits its supply by consumer through a variant of the top level, smiora_split, in which each consumer's supply or return is a pin of its own; the bench joins the pins again and ngspice's probes measure each join, so the parts add up to the macro's supply current within 0.0001 %. The retention level is what the asleep array settles to against its own leakage (retention, an operating point of the 16 rows with their assists, write drivers and retention block), and the hold margin is taken at a bound of that level (hnm_ret). "signoff run" is the CI run on a clean clone of commit f9f32b9 (2026-12-25), and "CI run of 4f48467" the one named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D6
     - The power-down current cannot reach the 400 nA stretch by lowering the array supply alone.
     - high
     - Each consumer designed to its budget. The latches run at a raised ground: D1 and D2 return to VSSL, a thick-oxide footer holds it at ground while awake, and in power-down an NMOS and a PMOS diode of 0.3 um set it where the array's leakage meets them. WBL is held at VSSL, the write driver's pull-down returns to VSSL and its pull-up is switched off by HDR_OFF, and the row assists' sink returns to VSSL (doc/failures/retention-wbl-drain.md, retention-level-cold.md). The ISO driver is our own (sm_isodrv) with a thick-oxide pull-down, and the wordline, Q and sense-latch clamps, whose gates sit at VDD through power-down, are thick-oxide.
     - pdcur at ff with its split, and at tt (printed). signoff run: 192.6 nA at FF 1.32 V 100 C, the worse pattern (all 0s), against 961.4 nA at the previous landing (limit 1000 nA, stretch 400 nA met); latches 157.4 nA (budget 180), header and drivers 23.5 (50), read stacks and precharge from VDDP 2.1 (85), ISO driver 7.3 (10), retention block 4.0 (10), row assists' own 0.4 (15); the parts add up to the total within 0.00004 %. At TT 1.2 V 25 C the macro takes 5.4 nA. The settled run of 40 us entered through the sequencer gives 192.8 nA (doc/records.md).
   * - P2
     - 40 nA for the read stacks cannot be met while the precharge holds RBL at VDD.
     - high
     - E1 and the precharge row move to VDDP, so in power-down RBL, N and the stack's supply all follow the collapsed rail and nothing of the read path is fed from VDD. The cell gets its own latch ground, VSSL, apart from E4's VSS, which changes its schematic and the drawn array (a VSSL strap on Metal5 over each tap column, doc/layout.md).
     - pdcur's read stacks and precharge row, drawn from VDDP: 2.1 nA at ff, against 232 nA through E1 before. The drawn array passes DRC and LVS with the new net (sm_array, signoff run), and the read rows hold: access 2.198 ns at SS -20 C and 2.095 ns at 100 C (limit 4 ns), the ratio 18440 (at least 100), and the read margin 258.2 mV mean minus 6 sigma.
   * - P4
     - Only a thick-oxide header meets 50 nA.
     - medium
     - MHDR is an sg13_hv_pmos of 500 um at L 0.4, driven by a thick-oxide pull-down of 100 um and an lv pull-up at L 0.26 (doc/attempts/header.md). Its on-resistance is 0.52 to 0.67 of the old lv header's.
     - pdcur's header figure and the wake rows. signoff run: 23.5 nA for the header and its drivers at ff (budget 50), against 234 nA; wake-up 1.237 cycles (limit 2) and VDDP at 0.978 VDD when ISO falls (at least 0.95) at ss; VDDP under a write wordline at least 0.978 VDD over the five corners.
   * - HDR_OFF
     - HDR_OFF was timed with 5 fF, where the macro hangs 110 fF.
     - medium
     - The constraints carry the real loads, and HDR_OFF has its own nor2_2 and buf_8 (doc/failures/seq-hdr-off-load.md).
     - seqflow, CI run of 4f48467: setup 0.073 ns, hold 0.120 ns.

The retention level and the hold margin there. The level of the asleep array is found at an operating point at every corner, the higher of all 0 and all 1. The hold margin is taken on one cell whose latches' ground and WBL sit at 250 mV, which the rows retention_level_fs and retention_level_sf hold the settled level under, so hnm_ret's 100 mismatch samples cost a cell's butterfly each rather than an operating point of the whole array. retention, signoff run: 228.1 mV (ff), 225.8 mV (fs), 222.9 mV (sf), 289.1 mV (ss) and 214.6 mV (tt), so under 250 mV at FS and SF and under 400 mV everywhere; its planted fault, the NMOS diode's gate on VSS, lifts the level at FS over 250 mV and is caught. hnm_ret, 100 samples each, signoff run: mean minus 6 sigma 236.4 mV at FS 1.08 V 100 C (mean 320.9, sigma 14.1) and 268.2 mV at SF 1.08 V -20 C (mean 335.4, sigma 11.2), goal at least 50 mV. The level settles within 2.4 us at FF 100 C and 3.1 ms at SS -20 C (doc/records.md).

The levels while they move. The sequencer's withdrawn requests at E1 and E2 and a reset while asleep never switch the header or the footer (seqbench's cases, doc/seqbench.md), so VSSL and WBL do not move in them. At entry VSSL rises from ground to the retention level over microseconds (the retention settling record, doc/records.md), and WBL with it, while VDDP decays from VDD, so WBL, the only p+ region that follows VSSL, never stands more than the level above its well. At wake-up the footer closes at the edge that releases the header, and VSSL is back at ground before VDDP reaches 0.95 VDD (wwake, the first write after wake-up). Nothing is boosted in power-down, and every lv device sits between VDD and VSS.

Where the power-down design left the write thinnest. The boosted path's highest gate voltage is 1.594 V at SS 1.32 V -20 C (wstress_gate, at most 1.6 V, 1.584 V before), where the thick-oxide header keeps VDDP higher under the write, and it has no mismatch row. The first write after wake-up at SS 1.08 V -20 C had WWL down only 1.008 ns before the falling edge in the signoff run (wake_write_lead, at least 1 ns): ISO's driver and the wider RWL clamps slow the release, and the control takes ISO from the sequencer's own output so that the assist select still leads the wordline. Part of the lost lead was HDR_OFF's weak driver, and with its own buf_8 the lead is 1.115 ns (CI run of 4f48467).
