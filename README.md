# Smiora

Smiora is a 256-bit SRAM hard macro for IHP SG13G2, organised as 16 words of 16 bits. It is a scratchpad for an accelerator core that sleeps most of the time, so it reads in about 1.3 ns at the typical corner with a 100 MHz clock, keeps its data in a power-down that switches its periphery off, and wakes within two clock cycles.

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

The figures are from one run of `.ci/run` on a clean clone of commit 4b572c6 (2026-12-24), that is `signoff run signoff/smiora.toml`, whose verdict was SIGNOFF OPEN. The corner of each figure is the one the specification names.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Function: checkerboard, inverse, power-down, wake-up | at least 768 bits | 768 at tt, ff and fs; 439 at ss and sf (not met) | every corner | schematic |
| Read access, clock to Q | at most 4 ns (stretch 2.5 ns) | 2.083 ns at -20 C, 2.000 ns at 100 C | ss | schematic (array not drawn) |
| Read noise margin, mean minus 6 sigma | at least 80 mV | 279.2 mV (mean 371.0, sigma 15.3, 100 samples) | fs | schematic |
| Write margin, mean minus 6 sigma | at least 50 mV | -0.4 mV (mean 0.10, sigma 0.08, 100 samples), not met | sf | schematic |
| Read current over 15 idle cells' leakage | at least 100 | 18460 | ff | schematic (array not drawn) |
| Power-down current | at most 1000 nA (stretch 400 nA) | 784 nA | ff | schematic |
| Wake-up, SLEEP falling to correct data | at most 2 cycles | 1.27 cycles | ss | schematic |
| Active power, alternating reads and writes | at most 500 uW | 248.5 uW | tt | schematic |
| Model read access against the transistors | at most 10 % | not built yet | | |
| Sequencer bench, slack and routing | 0 failures, slack at least 0, no violation | not built yet | | |

The project's own rows in the same run: the hazards bench read back all 304 bits at tt, with unselected wordlines peaking at 0.014 VDD, a precharged RBL no lower than 0.999 VDD and no stray Q crossing. VDDP stayed at or above 0.972 VDD under every write wordline of the function bench, and at or above 0.966 VDD for an all-ones write at the first edge after a full discharge, at every corner. That write read back at tt, ff and fs, and not at ss and sf.

The write of 1 fails at SS and SF 1.08 V -20 C: A2 cannot lift Q above the D2 threshold with WWL at VDDP. doc/attempts/write_margin.md has the analysis and the next attempt, a boosted write wordline.

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. The items that are not met or not built yet are listed, each with its reason, in [signoff/pending](signoff/pending), which CI prints.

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

An access takes one cycle. While CLK is low the input latches are open, the address predecodes and every RBL is precharged. A read raises RWL at the rising edge, a cell holding 0 discharges its RBL through E2 to E4, and the skewed inverter in sm_sense trips at about 0.65 VDD. The Q latch opens once RWL is up and closes at the falling edge, before the precharge returns. The keeper on each RBL is driven by the sense output, so a column reading 1 stays at VDD.

A write is one self-timed pulse that starts at the rising edge. WAS of the written row rises first and its row assist droops VDDCELL to a level that a PMOS diode from VDD and an NMOS diode to ground hold between them, about 0.55 V at SS 1.08 V -20 C and 0.75 V at FF 1.32 V 100 C. One delay cell later WWL rises, and sm_wwlboost lifts it above VDDP by kicking the rail of the WWL drivers through a MIM capacitor (about 1.55 V at SS -20 C). L1 and L2 sit in the row's own n-well on VDDCELL, so QB follows the supply down while Q is still low, and A2 then forces Q against a latch that is running from a little over half a volt. The write is decided in that held state. WWL falls five delay cells after the start, at least 1 ns before the falling edge at SS 1.08 V 100 C, and WAS one delay cell later, so VDDCELL returns only after WWL is down. A clamp of three PMOS diodes keeps the boosted rail under 1.6 V at fast and hot corners, where the lv devices' limits bind. The input latches reopen only after every wordline of the access is down, so WBL and the predecoders never move under a wordline.

Power-down follows the sequencer's handshake. The edge that samples SLEEP high drops READY, ISO rises half a cycle after the next edge and clamps the wordlines, the assist selects and Q, and the edge after that switches the header off and raises ASLEEP. Wake-up is sampled on a falling edge, which releases the header and raises READY. ISO falls at the next rising edge, which also accepts the first access.

## Tools

The project needs ngspice, xschem, Yosys, Magic, KLayout and the `signoff` command, with the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (numpy, scipy, pytest, matplotlib) and KLayout's Python module, which `$PYTHON_EXE` has. `signoff` is the project's sign-off: it runs the benches at the locked corners and holds every figure to the specification.

## Set-up and use

On a fresh machine these two commands do all the set-up. The first builds everything from source and runs the main job, the function bench of the whole macro at the typical corner. The second runs the tests.

```
make function
make test
```

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`. One bench at one corner can be run while designing with `signoff sim signoff/smiora.toml BENCH --corner tt`.

In the same CI run, one function run at tt took 2823 s of elapsed time in ngspice (47 minutes, with up to eight runs sharing the eight cores), and the whole of `.ci/run` took 48 minutes on 8 cores, over the 30 minutes aimed at.

## Files

| Path | Contents |
|---|---|
| xschem/ | Leaf cells: sm_bitcell, sm_rowassist, sm_wwlboost, sm_precharge, sm_sense, sm_wdrv, sm_wldec, sm_header |
| spice/ | sm_array, sm_rowdec, sm_ctrl and the top level smiora, typed out by scripts/gen_netlists.py |
| rtl/ | The sequencer sm_seq, synthesised by scripts/synth_seq.tcl and converted to SPICE by scripts/verilog_to_spice.py |
| scripts/draw_array.tcl | The drawn array core sm_array (bit cell, precharge, tap columns), run by Magic with `make layout` |
| scripts/kitrules.py | Our own count of LU.b and wide-metal spacing violations in the array's GDS |
| benches/ | ngspice decks. The whole-macro decks are typed out by scripts/gen_benches.py and the row-slice write deck by scripts/gen_slice.py |
| smiora/ | Measurement scripts that the benches call: butterfly, wordline write margin, access time, the reference memory check, wake-up and hazards |
| signoff/ | The sign-off configurations of the macro (smiora.toml) and of the drawn array (sm_array.toml), the locked limits and the list of open items |
| doc/ | The design review table, the array layout (layout.md), the failure notes and the records of attempts |
