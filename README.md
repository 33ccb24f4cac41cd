# Smiora

Smiora is a 256-bit SRAM hard macro for IHP SG13G2, organised as 16 words of 16 bits. It is a scratchpad for an accelerator core that sleeps most of the time, so it reads in 2.198 ns at SS 1.08 V -20 C with a 100 MHz clock (the CI run under Results), keeps its data in a power-down that switches its periphery off, and wakes within two clock cycles.

The cell is the variation-tolerant 9T cell of "A Novel Variation-Tolerant 9T SRAM Design for Nanoscale CMOS" (S. Tavva, section 3.1). A cross-coupled pair stores the bit, a single NMOS (A2) writes it from WBL, and a separate three-transistor stack reads it onto RBL. The extra PMOS E1 holds the stack's middle node at the periphery rail whenever the row is idle, so idle cells put almost no leakage on the read bitline. Around the array the periphery is plain static CMOS on a gated rail VDDP, which a thick-oxide PMOS header switches off in power-down. The read stacks and the precharge go down with it, while the cells' latches keep VDD and their own ground VSSL rises to a retention level of about 0.2 V, where they leak about half as much.

```
        A[3:0] D[15:0] WE EN CLK                          SLEEP RST_N
                 |                                           |
     +-----------v-------------+                  +----------v--------+
     | sm_ctrl: input latches, |<---- ISO, READY -| sm_seq (RTL, kit  |
     | write and read timing   |                  | cells)       VDDC |
     |                    VDDP |                  +--+-------+----+---+
     +---+-------------+-------+           HDR_OFF   |      ISO   READY, ASLEEP
         |             |                             |       |
 +-------v-----+  +----v------------+         +------v----+  | clamps on WL, WAS, Q,
 | sm_rowdec   |  | sm_wdrv (16)    |   VDD-->| sm_header |  | precharge gate
 | RWL WWL WAS |  |            VDDP |         | + decap   |--> VDDP
 | sm_wwlboost |  +----+------------+         +-----------+
 | (WWL > VDDP)|       |
 +--+---+---+--+       | WBL[15:0]
    |   |   |    +-----v-----------------+
    |   |   +--> | sm_array: 16 x 16 9T  |
    |   WAS      | cells, precharge and  |  VDD
    |   |        | keeper                |
    | sm_rowassist (16), droop while WAS -> VDDCELL[15:0]
    |            +-----+-----------------+
    +-- RWL, WWL       | RBL[15:0]
                 +-----v-----------------+
                 | sm_sense (16): skewed |
                 | inverter, Q latch     |----> Q[15:0]
                 |                  VDDP |
                 +-----------------------+
```

## Results

The figures are from one run of `.ci/run` on a clean clone of commit 4f48467 (2026-12-26) with an empty HOME, that is `signoff run signoff/smiora.toml` and `signoff run signoff/sm_array.toml`, whose verdicts were SIGNOFF PASS for both. The commits after 4f48467 change only the docs and signoff/pending, and the whole CI was not run again for them. The corner of each figure is the one the specification names. "Extracted" means the drawn 16 x 16 array with its precharge row, extracted with capacitance only, inside an otherwise schematic macro. The datasheet (doc/datasheet.md) gives the same figures by function, with the model's figures at every corner.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Function: unique rows, their inverse, power-down, wake-up | at least 768 bits | 768 at every corner | every corner | extracted |
| Read access, clock to Q | at most 4 ns (stretch 2.5 ns) | 2.198 ns at -20 C, 2.095 ns at 100 C | ss | extracted |
| Read noise margin, mean minus 6 sigma | at least 80 mV | 258.2 mV (mean 369.3, sigma 18.5, 100 samples) | fs | schematic |
| Write margin, mean minus 6 sigma | at least 50 mV | 410.0 mV (mean 594.0, sigma 30.7, 100 samples; WWL taken from where it reaches 99 % of its peak to the write enable's fall) | sf | schematic |
| Read current over 15 idle cells' leakage | at least 100 | 18440 | ff | extracted |
| Power-down current | at most 1000 nA (stretch 400 nA) | 192.6 nA (stretch met) | ff | extracted |
| Wake-up, SLEEP falling to correct data | at most 2 cycles | 1.234 cycles | ss | extracted |
| Active power, alternating reads and writes | at most 500 uW | 256.2 uW (8 measured cycles) | tt | extracted |
| Model read access against the transistors | at most 10 % | 0.02 to 2.4 % over the five corners (highest at ss) | every corner | model against extracted |
| Sequencer testbench and reset test, RTL and gates | 0 failures | 0 | | Icarus |
| Sequencer setup and hold slack, slow and fast Liberty, 5 % derate, outputs loaded as in the macro | at least 0 | 0.073 ns (setup, slow), 0.120 ns (hold, fast) | | flow |
| Sequencer routing and antenna violations | 0 | 0 | | flow |

The project's own rows in the same run:

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Smallest Q - QB on the written side as WWL falls, 16 cells, three words, 30 samples, over VDD | at least 0.3 | 0.922 (ss 100 C), 0.947 (sf) | ss, sf | schematic row slice |
| The same per cell: mean over cells and samples; sigma of the samples' means (printed, no limit) | | 0.952 and 0.002 (ss -20 C), 0.937 and 0.002 (ss 100 C), 0.953 and 0.002 (sf) | ss, sf | schematic row slice |
| Write of 1 before WWL falls, 30 samples | at least 0 ns to spare | 1.152 ns (ss), 0.839 ns (sf) | ss, sf | schematic row slice |
| Write of 0 before WWL falls, 30 samples | at least 0 ns to spare | 0.508 ns (ss), 0.542 ns (sf) | ss, sf | schematic row slice |
| Bits written and read back, every sample | 48 | 48 | ss, sf | schematic row slice |
| WWL down before the falling edge | at least 1 ns | 1.066 ns | ss | schematic row slice |
| VDDCELL back at 0.9 VDD before WWL falls | at least 0.2 ns | 0.317 ns (ss), 0.265 ns (sf) | ss, sf | schematic row slice |
| VDDCELL's restore over before the next rising edge | at least 0 ns | 6.670 ns | ss | schematic row slice |
| Storage node below ground; above its n-well | at most 0.3 V each | 0.213 V and 0.292 V (ss, the latter at 100 C); 0.201 V and 0.235 V (sf) | ss, sf | schematic row slice |
| Highest gate voltage of the boosted path | at most 1.6 V | 1.594 V (ss 1.32 V -20 C) | every corner, 1.08 V and 1.32 V, -20 C and 100 C | schematic row slice |
| Largest p+ to n-well forward bias | at most 0.4 V | 0.371 V (fs 1.32 V 100 C) | every corner, 1.08 V and 1.32 V, -20 C and 100 C | schematic row slice |
| First write after wake-up: WWL down before the falling edge; Q - QB on the written side | at least 1 ns; at least 0.3 VDD | 1.115 ns (-20 C), 1.234 ns (100 C); 0.939 VDD | ss | schematic row slice with the sequencer |
| Unselected wordline peak, over VDD | at most 0.1 | 0.053 to 0.077 VDD over the five corners (highest at ff) | every corner | extracted |
| Lowest precharged RBL reading 1, over VDD | at least 0.9 | 0.974 (fs) | every corner | extracted |
| Stray Q crossings, wordlines missing | 0 | 0 and 0 at every corner | every corner | extracted |
| Q pulses through half the supply inside a read (printed, no row; listed in signoff/pending) | | 1 (tt, ff, fs), 2 (ss, sf) | every corner | extracted |
| RBL capacitance down to the sense trip; read current over the same swing | at most 25 fF; at least 19 uA | 24.2 fF; 24.8 uA | ss | model fit, extracted column |
| Lowest VDDP under a write wordline, over VDD | at least 0.95 | 0.978 to 0.990 VDD over the five corners (lowest at ff) | every corner | extracted |
| The same for the first write after a full discharge; its 16 bits read back | at least 0.95; 16 bits | 0.978 to 0.990 VDD over the five corners (lowest at ff); 16 bits at every corner | every corner | extracted |
| VDDP over VDD when ISO falls at wake-up | at least 0.95 | 0.982 | ss | extracted |
| Power-down current by consumer, the worse pattern: latches, header, read stacks from VDDP, ISO driver, retention block, assists' own | 180, 50, 85, 10, 10, 15 nA | 157.4, 23.5, 2.1, 7.3, 4.0, 0.4 nA; the parts within 0.00002 % of the total; 5.4 nA in all at tt (printed) | ff | extracted |
| Retention level of the asleep array; the same under its 0.4 V well limit | at most 250 mV at fs and sf; at most 400 mV | 225.8 mV (fs), 222.9 mV (sf); 289.1 mV (ss), the highest of the five corners | fs, sf; every corner | extracted |
| Hold margin at 250 mV of latch ground, mean minus 6 sigma | at least 50 mV (goal) | 236.4 mV (fs, mean 320.9, sigma 14.1), 268.2 mV (sf, mean 335.4, sigma 11.2), 100 samples each | fs, sf | schematic |
| The drawn array: KLayout DRC, netgen LVS, our count of LU.b and wide-metal spacing | 0 errors, match, 0 | 0, match (2400 devices, 101 ports), 0 | | layout |

Records outside CI, each with its command: the settled power-down current with its split (192.8 nA after 40 us) and the current during power-down entry, the loads on the sequencer's HDR_OFF and ISO0 (at most 109.4 fF and 19.1 fF over the five corners, which the sequencer's constraints round up to 110 fF and 20 fF), the retention level's settling (2.4 us at FF 100 C, 3.1 ms at SS -20 C), the wake-up with SLEEP falling just after a falling edge, and the write transient with two fresh mismatch seeds of our own at SS -20 C, which wrote every bit of 60 samples with every cell on its written side by 0.917 VDD or more, and the write and read margins with fresh seeds, 394.1 mV and 262.8 mV mean minus 6 sigma (doc/records.md); every block's shortest bench at the crossings of the specification's ranges, the 1.32 V cold points included (doc/crossings.md), where every block works and meets the specification. There the highest gate voltage of the boosted path is 1.584 V at SS 1.32 V -20 C and 1.532 V at FF 1.32 V 100 C with worst-case capacitors. Two figures of the project's own write rows are not met at fast or 1.32 V crossings and are listed in signoff/pending: the restore's lead before WWL falls (0.100 ns at FF 1.32 V 100 C against 0.2 ns) and a storage node's rise above its well during the droop (0.344 V there against 0.3 V, under the 0.4 V of the well's own row).

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. The items that are not met or not built yet are listed, each with its reason, in [signoff/pending](signoff/pending), which CI prints.

### CPU time of the benches

From ngspice's rusage ("Total analysis time") in the same CI run, summed over each bench's corners, temperatures and samples. The budget is at most 180 CPU-minutes in sum and 20 minutes for any one run, and the whole of `.ci/run` at most 190 CPU-minutes of user time (doc/ci-time.md).

| Bench | Runs | CPU minutes, summed | Longest run (minutes) |
|---|---|---|---|
| function (every corner) | 5 | 162.2 | 34.7 (ss) |
| wtran (ss at -20 C and 100 C, sf; 30 samples each) | 90 | 51.4 | 0.7 |
| pdcur (ff, tt) | 2 | 11.6 | 7.6 (ff) |
| wm (sf, 100 samples) | 100 | 7.4 | 0.1 |
| power (tt) | 1 | 6.5 | 6.5 |
| wstress (every corner at 1.08 V and 1.32 V, -20 C and 100 C) | 20 | 4.8 | 0.3 |
| model (every corner: read and column blocks) | 5 | 4.8 | 1.0 |
| access (ss, -20 C and 100 C) | 2 | 3.0 | 1.5 |
| planted faults (wwake, model, retention) | 4 | 2.9 | |
| retention (every corner) | 5 | 2.4 | 0.7 |
| wake (ss) | 1 | 1.4 | 1.4 |
| wwake (ss, -20 C and 100 C) | 2 | 1.0 | 0.5 |
| rnm (fs, 100 samples) | 100 | 0.4 | 0.01 |
| ratio (ff), in smiora and in sm_array | 2 | 0.4 | 0.3 |
| hnm_ret (fs and sf, 100 samples each) | 200 | 0.3 | under 0.01 |
| Sum | | 260.2 | |

The sequencer's benches run no ngspice, and seqbench runs in seconds.

The whole of `.ci/run`, measured with `/usr/bin/time -v` around it: 17453.4 s of user time (290.9 CPU-minutes) and 126.4 s of system time, 41:27 on 8 cores, with no other run on the machine.

Not met: the sum is 260.2 minutes against 180, the function run at ss took 34.7 minutes against 20, and the whole run 290.9 CPU-minutes against 190, so on a 2-core machine it would take about 145 minutes, past CI's 120-minute stop (listed in signoff/pending, with four attempts in doc/attempts/ci-budget.md and the measurements in doc/ci-time.md). Against the CI run of commit f9f32b9 (305.0 CPU-minutes in sum, 349.9 of user time), benches that no change since touched took less as well (wtran 51.4 against 54.2 minutes, wm 7.4 against 8.8, retention 2.4 against 6.6), so much of the difference is the machine's and not the design's.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 100 MHz |
| EN | in | Access request, taken at a rising edge where READY is high |
| WE | in | 1 writes D to word A, 0 reads word A |
| A[3:0], D[15:0] | in | Address and write data, set up before the rising edge. EN, WE, A and D must be held at least 1 ns after CLK rises at the macro's pin, the hold that every bench uses. Inputs that change sooner, for example from a register clocked on the same edge, can make the access take the wrong address or data, so such a driver needs a hold delay. The set-up and hold times have not been characterised |
| Q[15:0] | out | Read data. It holds until the next read, drops low half a cycle after the edge that follows a SLEEP request, and stays low after wake-up until the first read |
| SLEEP | in | Power-down request, synchronous to CLK |
| READY | out | High when the next rising edge accepts an access |
| ASLEEP | out | High once the periphery is switched off. CLK may stop only while READY or ASLEEP is high |
| RST_N | in | Asynchronous reset into the asleep state |
| VDD | supply | Cells' latches through the row assists, the retention block, the ISO driver and the header |
| VDDC | supply | Sequencer, joined to VDD at the macro's boundary and fed apart in the benches |
| VSS | ground | |

## How it works

An access takes one cycle. While CLK is low the input latches are open, the address predecodes and every RBL is precharged. A read raises RWL at the rising edge, a cell holding 0 discharges its RBL through E2 to E4, and the skewed inverter in sm_sense trips at about half the supply (0.49 VDD at SS 1.08 V -20 C to 0.60 VDD at FF 1.32 V 100 C in the model bench's column block, doc/model.md). The Q latch opens once RWL is up and closes at the falling edge, before the precharge returns. The keeper on each RBL is driven by the sense output, so a column reading 1 stays at VDD.

A write is one self-timed pulse that starts at the rising edge and is timed by a chain of twelve sg13g2_dlygate4sd1 delay cells. WAS of the written row rises first, and its row assist droops VDDCELL to a level that a PMOS diode from VDD and an NMOS diode to ground hold between them, about 0.41 V at SS 1.08 V -20 C. L1 and L2 sit in the row's own n-well on VDDCELL, so QB of a cell holding 1 follows the supply down before anything else moves. Four delay cells later WWL rises, and sm_wwlboost lifts it above VDDP by kicking the rail of the WWL drivers through a MIM capacitor. The capacitor's ratio to the rail's load bounds the kick at about 0.2 VDDP, so WWL reaches about 1.3 V at SS and SF 1.08 V -20 C and no lv device sees more than 1.6 V anywhere in the specification's ranges, with no clamp. A2 then forces Q against a latch running from under half a volt. Five delay cells after WWL rises, WAS falls and the row assist restores VDDCELL while WWL is still up, so L2 lifts QB of every cell written 0 while A2 still holds its Q low; WWL falls three delay cells later, at least 1 ns before the falling edge at SS 1.08 V, with every cell of the row on its written side. The input latches reopen only after every wordline of the access is down, so WBL and the predecoders never move under a wordline.

Power-down follows the sequencer's handshake. The edge that samples SLEEP high drops READY, ISO rises half a cycle after the next edge and clamps the wordlines, the assist selects and Q, and the edge after that switches the header off and raises ASLEEP. Wake-up is sampled on a falling edge, which releases the header and raises READY. ISO falls at the next rising edge, which also accepts the first access.

In power-down only the cells' latches stay powered. The header is a thick-oxide PMOS, so the collapsed VDDP takes about 15 nA, and the read stacks, the precharge and every write driver sit on that rail with it. The latches' ground VSSL is apart from the read stack's VSS: while awake a thick-oxide footer holds it at ground, and in power-down the footer opens and VSSL rises until the array's own leakage meets two small diodes, an NMOS and a PMOS, at 0.20 to 0.29 V over the corners. Every WBL is held at the same level and its driver's pull-up is switched off, so A2 of a stored 1 sees a negative gate-source voltage. Wake-up closes the footer at the same falling edge that releases the header, so VSSL is back at ground well before the first access. The ISO driver and the wordline, Q and latch clamps are thick-oxide where their gates sit at VDD all through power-down.

## Tools

The project needs ngspice, xschem, Yosys, Icarus Verilog 13, Magic (which draws the array from scripts/draw_array.tcl), netgen and KLayout (which signoff runs for LVS and DRC) and the `signoff` command, with the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (numpy, scipy, pytest, matplotlib and klayout, whose module the kit-rule script uses; `$PYTHON_EXE` has it too). `signoff` is a tool the project needs and does not contain: it is the project's sign-off, runs the benches at the locked corners, checks the drawn array's DRC and LVS, and holds every figure to the specification. Only SIGNOFF PASS, its last line, is signed off.

## Set-up and use

On a fresh machine these two commands do all the set-up. The first builds everything from source and runs the main job, the function bench of the whole macro at the typical corner. The second runs the tests.

```
make function
make test
```

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`. One bench at one corner can be run while designing with `signoff sim signoff/smiora.toml BENCH --corner tt`. The sequencer's testbench runs with `make seqbench`. The records outside CI run with `make pdcur-settled`, `make wake-late`, `make seqload` and `make model-record` (doc/model-record.md), and the crossings with `signoff sim signoff/records/outside_ci.toml BENCH --corner CORNER --samples 0`. The datasheet's plots in doc/plots are made with `make plots`, which runs their benches into build/plots and draws each PNG (`make plot-wm` and the like make one).

The whole of `.ci/run` took 41:27 on 8 cores in the CI run under Results, over the 30 minutes aimed at, and 290.9 CPU-minutes of user time; each bench's CPU time is under Results.

## Files

| Path | Contents |
|---|---|
| xschem/ | Leaf cells: sm_bitcell, sm_rowassist, sm_wwlboost, sm_precharge, sm_sense, sm_wdrv, sm_wldec, sm_header |
| spice/ | sm_array, sm_rowdec, sm_ctrl and the top level smiora, typed out by scripts/gen_netlists.py |
| rtl/ | The sequencer sm_seq, synthesised by scripts/synth_seq.tcl with HDR_OFF's gate and driver taken as kit cells from sm_seq_header_drive_sg13g2.v, and converted to SPICE by scripts/verilog_to_spice.py, and the real-number model of the macro smiora_model (doc/model.md) |
| flow/sm_seq/ | The sequencer's configuration, constraints, the hook that keeps its output drivers and the slack report for the stock OpenROAD flow, which starts from the synthesised netlist and is run by scripts/seqflow.py (`make seqflow`, doc/seqflow.md) |
| tb/ | The sequencer's testbench and reset test around the model in Icarus Verilog, run by scripts/seqbench.py (doc/seqbench.md), the model's long record, and the model's access bench that smiora.model runs |
| scripts/draw_array.tcl | The drawn array core sm_array (bit cell, precharge, tap columns), run by Magic with `make layout` |
| scripts/kitrules.py | Our own count of LU.b and wide-metal spacing violations in the array's GDS |
| benches/ | ngspice decks. The whole-macro decks are typed out by scripts/gen_benches.py and the row-slice write deck by scripts/gen_slice.py |
| smiora/ | Measurement scripts that the benches call: butterfly, wordline write margin, access time, the reference memory check, wake-up and hazards, and the model bench (block simulations, fit, Icarus and the read block's clock to Q as the reference) |
| signoff/ | The sign-off configurations of the macro (smiora.toml) and of the drawn array (sm_array.toml), the locked limits and the list of open items |
| doc/ | The design review table, the array layout (layout.md), the records outside CI (records.md, crossings.md), the CPU time of the sign-off (ci-time.md), the failure notes, the records of attempts and the datasheet's plots with their script (plots/) |
