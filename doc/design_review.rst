Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed. Each finding below has the fix that the design carries, or the reason there is none, and the test or run that covers it with its result. "signoff run" is the CI run of ``signoff run signoff/smiora.toml`` on a clean clone; "signoff sim" is a single bench at one corner, run while designing. Every figure is from the schematic.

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
     - hazards bench at tt: rows of a walking one inverted on odd rows, so consecutive rows differ in 14 bits, and the peak of every unselected wordline. signoff run: unselected wordlines peaked at 0.014 VDD (limit 0.1) and every accepted access raised its wordline.
   * - O2
     - Q came back inverted.
     - high
     - The cell stores D at Q, the keeper's gate is SO and Q is the inverse of SO.
     - hazards bench: a pattern unique to each row read back exactly. signoff run: 304 of 304 bits at tt.
   * - O3
     - Q glitches at the start of a read, and a first-crossing access time passes a slow macro.
     - medium
     - The Q latch opens on the delayed clock, after RWL is up. The access time is taken at Q's last crossing before CLK falls and is void on a second crossing.
     - tests/test_access.py (a glitching Q must fail, passes); access bench at ss, -20 C and 100 C. signoff run: 2.083 ns at -20 C and 2.000 ns at 100 C, each a single crossing.
   * - O4
     - The precharge restart races the Q latch at the falling edge.
     - medium
     - The Q latch closes at the falling edge, and the precharge returns on the delayed clock CLKD, after every RWL is low.
     - hazards bench: Q crossings outside a read's high phase and the power-down clamp. signoff run: no stray crossing at tt, and the lowest precharged RBL during reads that follow reads was 0.999 VDD.
   * - O5
     - The RBL stage of the access budget was short.
     - low
     - Budgeted at 0.8 ns with a cell current of at least 19 uA.
     - access bench prints RWL to SO. signoff run: 0.977 ns at ss -20 C and 0.913 ns at ss 100 C, above the 0.8 ns budget while the whole read stays at 2.08 ns.
   * - L1
     - A user that stopped CLK on READY low left VDDP powered.
     - high
     - ASLEEP rises with HDR_OFF, and CLK may stop only while READY or ASLEEP is high.
     - sm_seq has ASLEEP. The function bench checks ASLEEP in its power-down, with CLK stopped for three cycles. signoff run: ASLEEP at 1.00 VDD at every corner. The sequencer's own bench that stops CLK after each entry edge is not built yet (listed).
   * - L2
     - Wake-up counted from SLEEP falling took 2 cycles plus the access time.
     - high
     - Wake-up is sampled on the falling edge, and ISO falls at the next rising edge, which accepts the first access.
     - wake bench at ss, VDDP from 0 V, SLEEP from a kit flip-flop. signoff run: 1.27 cycles. The run with SLEEP falling just after a falling edge is not run yet (listed).
   * - L3
     - The Q stage and the precharge driver fought their clamps, and VDDP stalled at 83 to 89 % of VDD.
     - medium
     - The Q stage is a NOR with ISO, the precharge gate is a NOR of the request and ISO on VDD, and the wordline enables are gated by ISO inside VDDP. The sense latch is also reset while ISO is high, so Q stays low after wake-up until the first read.
     - wake bench prints VDDP over VDD when ISO falls. signoff run: 0.961 at ss. The latches cannot be preset to 1 in that bench because VDDP starts at 0 V, so they come up in the reset state that ISO forces. The entry current at ff is not recorded yet (listed).
   * - L4
     - The last read before power-down lost its data 0.2 ns after the next edge.
     - medium
     - ISO rises at the falling edge after E1.
     - function bench: the last read is taken at the edge that samples SLEEP and checked at the next edge, with a kit flip-flop on each Q. signoff run: 768 of 768 bits at tt, ff and fs; 439 at ss and sf, where writes of 1 fail (B1).
   * - L5
     - A transient after entry reads the power-down current low.
     - medium
     - pdcur starts asleep from reset with CLK held and VDDP at 0 V, both stored patterns, the mean of the last 200 ns of 1 us.
     - pdcur at ff. signoff run: 784 nA, the all-0 pattern being the larger. The settled run outside CI is not run yet (listed).
   * - B1
     - A 0.6 VDD cell-supply droop cannot give 50 mV of write margin at mean minus 6 sigma.
     - high
     - The assist collapses the written row's supply and restores it with WWL still high (doc/attempts/write_margin.md).
     - wm at sf. signoff run: mean 0.10 mV, sigma 0.08 mV, not met. With the collapse assist the static sweep has no trip point (doc/attempts/write_margin.md). The write of 1 fails at SS and SF -20 C in transient runs (doc/failures/cell-slow-write-one.md), so the function row stays open at those corners.
   * - B2
     - The write margin bench drove WWL from VDD while the macro drives it from VDDP.
     - medium
     - wm drives WWL at 0.95 VDD, and the function bench prints the lowest VDDP while any WWL is high.
     - vddp_active row at every corner. signoff run: at least 0.972 VDD at every corner.
   * - B3
     - CI closes only if a function run takes 10 minutes or less.
     - medium
     - Planted faults aim at short benches, every whole-macro bench sets minutes, and the function run's time is measured. The function bench stops CLK during its power-down.
     - signoff run: one function run at tt took 2823 s elapsed (47 minutes) with up to eight runs sharing eight cores, and the whole CI run 48 minutes, over both the 10 minutes and the 30-minute aim. Not fixed yet.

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
     - wm at sf, and function at ss and sf. signoff run: wm mean 0.10 mV at sf (not met), function 439 bits at ss and sf (not met). Still open and listed.
   * - S2
     - An access refused by READY during power-down entry is still carried out.
     - high
     - EN is ANDed with READY ahead of its latch, so an access accepted at E0 completes and one presented at E1 never reaches a wordline.
     - hazards bench: a write and a read presented at E1, then both words read after wake-up, and no Q crossing outside an accepted read. signoff run: 304 of 304 bits at tt.
   * - S3
     - The first write after wake-up can pull VDDP below the 0.95 VDD that the write margin assumes.
     - medium
     - Before the fix, the lowest VDDP under a write wordline was 0.945 VDD at tt, where the input latches reopened under the wordline. They now reopen after CLKW falls (doc/failures/macro-falling-edge-race.md).
     - wakewrite bench at every corner: an all-ones write at the first edge after release from a discharged VDDP, with rows for the lowest VDDP over VDD and the bits read back. signoff run: at least 0.966 VDD at every corner; the word read back at tt, ff and fs, not at ss and sf (B1).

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
     - The n-well of L1 and L2 is the row's VDDCELL, the droop is held while WAS or WWL is high, A2 is 0.5 um, and a clamp of three PMOS diodes limits the boosted rail at fast and hot corners, so the boost reaches about 1.55 V at SS 1.08 V -20 C and stays under 1.6 V at FF 1.32 V 100 C.
     - RESULT_R1
   * - R2
     - A wordline write margin taken with VDDCELL restored does not track the write.
     - high
     - The margin is taken with the row in its held droop (wm), and the restored state is never the margin's state.
     - RESULT_R2
   * - R3
     - At SS 100 C the restore arrives as WWL falls, and writes of 0 fail.
     - high
     - The write is one self-timed pulse of five delay cells from the rising edge. WAS rises one delay cell before WWL and falls one delay cell after it, and the assist also holds the droop while WWL is high, so the restore follows WWL down.
     - RESULT_R3
   * - R4
     - A boosted node's well on the unselected wordline forward-biases the driver.
     - medium
     - The WWL decoders (NAND3 and driver) run from the boosted rail VBST with their n-wells on it, so an unselected driver's gate rises with the rail; every other boost device has its well at its highest p+ node, and the cell well's bounded forward bias is the only exception.
     - RESULT_R4
   * - R5
     - The CI budget was already exceeded by the measured run.
     - medium
     - The cost of a cycle was measured (doc/ci-time.md), the wake-up write rides on the function bench, CLK is a pulse source and every macro bench ends one cycle after its last access. No solver option was adopted, because none was checked against the figures at ss.
     - RESULT_R5
