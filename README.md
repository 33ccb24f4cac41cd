# Smiora

Smiora is a 256-bit SRAM hard macro for IHP SG13G2, organised as 16 words of 16 bits. It is a scratchpad for an accelerator core that sleeps most of the time, so it reads in 2.215 ns at SS 1.08 V -20 C with a 100 MHz clock (the CI run under Results), keeps its data in a power-down that switches its periphery off, and wakes within two clock cycles.

The cell is the variation-tolerant 9T cell of "A Novel Variation-Tolerant 9T SRAM Design for Nanoscale CMOS" (S. Tavva, section 3.1). A cross-coupled pair stores the bit, a single NMOS (A2) writes it from WBL, and a separate three-transistor stack reads it onto RBL. The extra PMOS E1 holds the stack's middle node at VDD whenever the row is idle, so idle cells put almost no leakage on the read bitline. Around the array the periphery is plain static CMOS on a gated rail VDDP, which a PMOS header switches off in power-down while the array keeps VDD.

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
    | sm_rowassist (16), droop on WAS or WWL -> VDDCELL[15:0]
    |            +-----+-----------------+
    +-- RWL, WWL       | RBL[15:0]
                 +-----v-----------------+
                 | sm_sense (16): skewed |
                 | inverter, Q latch     |----> Q[15:0]
                 |                  VDDP |
                 +-----------------------+
```

## Results

The figures are from one run of `.ci/run` on a clean clone of commit 4802933 (2026-12-25), that is `signoff run signoff/smiora.toml` and `signoff run signoff/sm_array.toml`, whose verdicts were SIGNOFF PASS for both. The run before it, of commit cb6d543, gave the same figures and verdicts; 4802933 added the datasheet and the results of that run, and tidied an import of the model bench. The commit after 4802933 changes only the docs and the reasons in signoff/pending, and the whole CI was not run again for it. The corner of each figure is the one the specification names. "Extracted" means the drawn 16 x 16 array with its precharge row, extracted with capacitance only, inside an otherwise schematic macro. The datasheet (doc/datasheet.md) gives the same figures by function, with the model's figures at every corner.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Function: unique rows, their inverse, power-down, wake-up | at least 768 bits | 768 at every corner | every corner | extracted |
| Read access, clock to Q | at most 4 ns (stretch 2.5 ns) | 2.215 ns at -20 C, 2.116 ns at 100 C | ss | extracted |
| Read noise margin, mean minus 6 sigma | at least 80 mV | 257.4 mV (mean 368.4, sigma 18.5, 100 samples) | fs | schematic |
| Write margin, mean minus 6 sigma | at least 50 mV | 237.4 mV (mean 422.4, sigma 30.8, 100 samples) | sf | schematic |
| Read current over 15 idle cells' leakage | at least 100 | 18440 | ff | extracted |
| Power-down current | at most 1000 nA (stretch 400 nA) | 909.6 nA (stretch not met) | ff | extracted |
| Wake-up, SLEEP falling to correct data | at most 2 cycles | 1.269 cycles | ss | extracted |
| Active power, alternating reads and writes | at most 500 uW | 269.1 uW (8 measured cycles) | tt | extracted |
| Model read access against the transistors | at most 10 % | 1.4 to 3.7 % over the five corners (highest at ss, 2.133 ns against 2.215 ns) | every corner | model against extracted |
| Sequencer testbench and reset test, RTL and gates | 0 failures | 0 | | Icarus |
| Sequencer setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 | 0.154 ns (setup, slow), 0.130 ns (hold, fast) | | flow |
| Sequencer routing and antenna violations | 0 | 0 | | flow |

The project's own rows in the same run:

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Write of 1 before WWL falls, 30 samples | at least 0 ns to spare | 0.851 ns (ss, -20 C and 100 C), 0.837 ns (sf) | ss, sf | schematic row slice |
| Write of 0 before WWL falls, 30 samples | at least 0 ns to spare | 0.985 ns (ss), 1.343 ns (sf) | ss, sf | schematic row slice |
| WWL down before the falling edge | at least 1 ns | 1.301 ns | ss | schematic row slice |
| Highest gate voltage of the boosted path | at most 1.6 V | 1.532 V | ff | schematic row slice |
| Largest p+ to n-well forward bias | at most 0.4 V | 0.278 V | ff | schematic row slice |
| Unselected wordline peak, over VDD | at most 0.1 | 0.026 to 0.062 VDD over the five corners (highest at fs) | every corner | extracted |
| Lowest precharged RBL reading 1, over VDD | at least 0.9 | 0.9993 | every corner | extracted |
| Stray Q crossings, wordlines missing | 0 | 0 and 0 at every corner | every corner | extracted |
| Q pulses through half the supply inside a read (printed, no row; listed in signoff/pending) | | 1 (tt, ff, fs), 2 (ss, sf) | every corner | extracted |
| RBL capacitance down to the sense trip; read current over the same swing | at most 25 fF; at least 19 uA | 23.9 fF; 24.5 uA | ss | model fit, extracted column |
| Lowest VDDP under a write wordline, over VDD | at least 0.95 | 0.958 to 0.970 VDD over the five corners (lowest at fs) | every corner | extracted |
| The same for the first write after a full discharge; its 16 bits read back | at least 0.95; 16 bits | 0.962 to 0.977 VDD over the five corners (lowest at ff); 16 bits at every corner | every corner | extracted |
| VDDP over VDD when ISO falls at wake-up | at least 0.95 | 0.976 | ss | extracted |
| The drawn array: KLayout DRC, netgen LVS, our count of LU.b and wide-metal spacing | 0 errors, match, 0 | 0, match (2400 devices), 0 | | layout |

Records outside CI, each with its command: the settled power-down current and the current during power-down entry, and the wake-up with SLEEP falling just after a falling edge (doc/records.md); every block's shortest bench at the crossings of the specification's ranges (doc/crossings.md), where every block works and meets its rows; the highest gate voltage of the boosted path at FF 1.32 V 100 C with worst-case capacitors is 1.562 V with the 8 um clamp switch (it was 1.604 V with the 4 um switch, doc/failures/boost-stress-worst-caps.md).

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. The items that are not met or not built yet are listed, each with its reason, in [signoff/pending](signoff/pending), which CI prints.

### CPU time of the benches

From ngspice's rusage ("Total analysis time") in the same CI run, summed over each bench's corners, temperatures and samples. The budget is at most 180 CPU-minutes in sum and 20 minutes for any one run (doc/ci-time.md).

| Bench | Runs | CPU minutes, summed | Longest run (minutes) |
|---|---|---|---|
| function (every corner) | 5 | 140.4 | 29.2 (ss) |
| wtran (ss at -20 C and 100 C, sf; 30 samples each) | 90 | 38.1 | 0.5 |
| model (every corner: read and column blocks, and the access deck as reference) | 5 | 16.5 | 3.5 (ss; 2.5 its longest ngspice run) |
| power (tt) | 1 | 5.6 | 5.6 |
| wm (sf, 100 samples) | 100 | 5.8 | 0.1 |
| access (ss, -20 C and 100 C) | 2 | 4.7 | 2.4 |
| pdcur (ff) | 1 | 4.5 | 4.5 |
| model again at ss for its planted fault | 1 | 3.5 | 3.5 |
| wake (ss) | 1 | 2.4 | 2.4 |
| wstress (ff), and again for its planted fault | 2 | 0.8 | 0.4 |
| rnm (fs, 100 samples) | 100 | 0.4 | 0.01 |
| ratio (ff), in smiora and in sm_array | 2 | 0.3 | 0.16 |
| Sum | | 222.8 | |

The sequencer's benches run no ngspice. seqflow's own run of the flow took 57 CPU-seconds (doc/seqflow.md), and seqbench runs in seconds.

Not met: the sum is 222.8 minutes against 180, every function run is over 20 minutes, and the whole of `.ci/run` took 2152 s (35.9 minutes) on 8 cores, over the 30 minutes aimed at (listed in signoff/pending, with three attempts in doc/attempts/ci-budget.md and the measurements in doc/ci-time.md). The run of commit cb6d543 took 215.3 CPU-minutes and 34.9 minutes with the same decks, so a few percent is the machine's load, and the run of commit 76e5662, before the model bench, 194.0 CPU-minutes and 29.5 minutes. The model bench and its planted fault add 19.9 CPU-minutes. In this run signoff's benches took 1865 s and the three planted faults 232 s after them.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 100 MHz |
| EN | in | Access request, taken at a rising edge where READY is high |
| WE | in | 1 writes D to word A, 0 reads word A |
| A[3:0], D[15:0] | in | Address and write data, set up before the rising edge. The input latches close one OR gate and one buffer after CLK rises, so the inputs must hold that long (the benches change them 1 ns after the edge) |
| Q[15:0] | out | Read data. It holds until the next read, drops low half a cycle after the edge that follows a SLEEP request, and stays low after wake-up until the first read |
| SLEEP | in | Power-down request, synchronous to CLK |
| READY | out | High when the next rising edge accepts an access |
| ASLEEP | out | High once the periphery is switched off. CLK may stop only while READY or ASLEEP is high |
| RST_N | in | Asynchronous reset into the asleep state |
| VDD | supply | Array, row assists, precharge, clamps and the header |
| VDDC | supply | Sequencer, joined to VDD at the macro's boundary and fed apart in the benches |
| VSS | ground | |

## How it works

An access takes one cycle. While CLK is low the input latches are open, the address predecodes and every RBL is precharged. A read raises RWL at the rising edge, a cell holding 0 discharges its RBL through E2 to E4, and the skewed inverter in sm_sense trips at about half the supply (0.49 VDD at SS 1.08 V -20 C to 0.60 VDD at FF 1.32 V 100 C in the model bench's column block, doc/model.md). The Q latch opens once RWL is up and closes at the falling edge, before the precharge returns. The keeper on each RBL is driven by the sense output, so a column reading 1 stays at VDD.

A write is one self-timed pulse that starts at the rising edge. WAS of the written row rises first and its row assist droops VDDCELL to a level that a PMOS diode from VDD and an NMOS diode to ground hold between them, about 0.55 V at SS 1.08 V -20 C and 0.75 V at FF 1.32 V 100 C. One delay cell later WWL rises, and sm_wwlboost lifts it above VDDP by kicking the rail of the WWL drivers through a MIM capacitor (about 1.55 V at SS -20 C). L1 and L2 sit in the row's own n-well on VDDCELL, so QB follows the supply down while Q is still low, and A2 then forces Q against a latch that is running from a little over half a volt. The write is decided in that held state. WWL falls five delay cells after the start, at least 1 ns before the falling edge at SS 1.08 V 100 C, and WAS one delay cell later, so VDDCELL returns only after WWL is down. A clamp of three PMOS diodes keeps the boosted rail under 1.6 V at fast and hot corners, where the lv devices' limits bind. The input latches reopen only after every wordline of the access is down, so WBL and the predecoders never move under a wordline.

Power-down follows the sequencer's handshake. The edge that samples SLEEP high drops READY, ISO rises half a cycle after the next edge and clamps the wordlines, the assist selects and Q, and the edge after that switches the header off and raises ASLEEP. Wake-up is sampled on a falling edge, which releases the header and raises READY. ISO falls at the next rising edge, which also accepts the first access.

## Tools

The project needs ngspice, xschem, Yosys, Icarus Verilog 13, Magic (which draws the array from scripts/draw_array.tcl), netgen and KLayout (which signoff runs for LVS and DRC) and the `signoff` command, with the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (numpy, scipy, pytest, matplotlib and klayout, whose module the kit-rule script uses; `$PYTHON_EXE` has it too). `signoff` is a tool the project needs and does not contain: it is the project's sign-off, runs the benches at the locked corners, checks the drawn array's DRC and LVS, and holds every figure to the specification. Only SIGNOFF PASS, its last line, is signed off.

## Set-up and use

On a fresh machine these two commands do all the set-up. The first builds everything from source and runs the main job, the function bench of the whole macro at the typical corner. The second runs the tests.

```
make function
make test
```

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`. One bench at one corner can be run while designing with `signoff sim signoff/smiora.toml BENCH --corner tt`. The sequencer's testbench runs with `make seqbench`. The records outside CI run with `make pdcur-settled`, `make wake-late` and `make model-record` (doc/model-record.md), and the crossings with `signoff sim signoff/records/outside_ci.toml BENCH --corner CORNER --samples 0`. The datasheet's plots in doc/plots are made with `make plots`, which runs their benches into build/plots and draws each PNG (`make plot-wm` and the like make one).

The whole of `.ci/run` took 2152 s (35.9 minutes) on 8 cores in the CI run under Results, over the 30 minutes aimed at; each bench's CPU time is under Results.

## Files

| Path | Contents |
|---|---|
| xschem/ | Leaf cells: sm_bitcell, sm_rowassist, sm_wwlboost, sm_precharge, sm_sense, sm_wdrv, sm_wldec, sm_header |
| spice/ | sm_array, sm_rowdec, sm_ctrl and the top level smiora, typed out by scripts/gen_netlists.py |
| rtl/ | The sequencer sm_seq, synthesised by scripts/synth_seq.tcl and converted to SPICE by scripts/verilog_to_spice.py, and the real-number model of the macro smiora_model (doc/model.md) |
| flow/sm_seq/ | The sequencer's configuration, constraints and slack report for the stock OpenROAD flow, run by scripts/seqflow.py (`make seqflow`, doc/seqflow.md) |
| tb/ | The sequencer's testbench and reset test around the model in Icarus Verilog, run by scripts/seqbench.py (doc/seqbench.md), the model's long record, and the model's access bench that smiora.model runs |
| scripts/draw_array.tcl | The drawn array core sm_array (bit cell, precharge, tap columns), run by Magic with `make layout` |
| scripts/kitrules.py | Our own count of LU.b and wide-metal spacing violations in the array's GDS |
| benches/ | ngspice decks. The whole-macro decks are typed out by scripts/gen_benches.py and the row-slice write deck by scripts/gen_slice.py |
| smiora/ | Measurement scripts that the benches call: butterfly, wordline write margin, access time, the reference memory check, wake-up and hazards, and the model bench (block simulations, fit, Icarus and the reference) |
| signoff/ | The sign-off configurations of the macro (smiora.toml) and of the drawn array (sm_array.toml), the locked limits and the list of open items |
| doc/ | The design review table, the array layout (layout.md), the records outside CI (records.md, crossings.md), the CPU time of the sign-off (ci-time.md), the failure notes, the records of attempts and the datasheet's plots with their script (plots/) |
