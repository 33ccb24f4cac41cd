# Smiora datasheet

Smiora is a 256-bit single-port SRAM hard macro for IHP SG13G2, organised as 16 words of 16 bits with one word per row. It is meant as a scratchpad beside an accelerator core that sleeps most of the time. A read takes one 100 MHz cycle, a power-down switches the periphery off while the array keeps its data, and the macro wakes within two clock cycles.

The cell is the variation-tolerant 9T cell of "A Novel Variation-Tolerant 9T SRAM Design for Nanoscale CMOS" (S. Tavva, section 3.1). A cross-coupled pair stores the bit, a single NMOS writes it from WBL, and a separate stack reads it onto RBL without disturbing it. The periphery is plain static CMOS on a gated rail VDDP behind a PMOS header, and a small sequencer in standard cells runs the power-down handshake.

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

## Sources of the figures

Every figure below names its source and its run.

| Source | Meaning |
|---|---|
| extracted | The drawn 16 x 16 array with its precharge row, extracted with capacitance only by signoff, inside an otherwise schematic macro |
| schematic | Transistor-level schematics with junction areas and estimated wire loads |
| model | The real-number SystemVerilog model rtl/smiora_model.sv, fitted to block simulations of the same corner (doc/model.md) |
| flow | The sequencer routed by the stock OpenROAD flow, timed with the kit's Liberty (doc/seqflow.md) |

"The CI run" is `.ci/run` on a clean clone of commit 4f48467 (2026-12-26), whose `signoff run signoff/smiora.toml` made the figures. The corners are those of the specification:

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | TT | 1.20 V | 25 C | typical |
| ss | SS | 1.08 V | -20 C (access also at 100 C) | worst case |
| ff | FF | 1.32 V | 100 C | best case |
| fs | FS | 1.08 V | 100 C | typical |
| sf | SF | 1.08 V | -20 C | typical |

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 100 MHz |
| EN | in | Access request, taken at a rising edge where READY is high. Held at least 1 ns after the edge (Read and write) |
| WE | in | 1 writes D to word A, 0 reads word A. Held at least 1 ns after the edge |
| A[3:0] | in | Word address. Held at least 1 ns after the edge |
| D[15:0] | in | Write data. Held at least 1 ns after the edge |
| Q[15:0] | out | Read data, valid from the access time after the edge until the next read |
| SLEEP | in | Power-down request, synchronous to CLK |
| READY | out | High when the next rising edge accepts an access |
| ASLEEP | out | High once the periphery is switched off |
| RST_N | in | Asynchronous reset of the sequencer into the asleep state |
| VDD | supply | Array, row assists, precharge, clamps and the header |
| VDDC | supply | Sequencer, joined to VDD at the macro's boundary |
| VSS | ground | |

## Operation

### Read and write

An access takes one cycle and starts at a rising edge where EN and READY are both high. EN, WE, A and D pass through latches that are open while CLK is low, so they must be set up before the rising edge. EN, WE, A and D must be held at least 1 ns after CLK rises at the macro's pin, the hold that every bench uses. Inputs that change sooner, for example from a register clocked on the same edge, can make the access take the wrong address or data, so such a driver needs a hold delay. The set-up and hold times have not been characterised. Every bench presents its inputs 9 ns before the edge and changes them 1 ns after it, from kit buffers behind 100 ohm.

A read raises the word's RWL in the high phase. A cell holding 0 discharges its RBL, the skewed inverter trips at about half the supply, and the Q latch, open from about 1 ns after the edge to the falling edge, passes the result to Q. Q then holds until the next read. Note that Q is valid only from the access time on. On a read of 0 that follows a Q of 0 the latch opens before the sense output has tripped, and Q can pulse high inside the high phase before it settles (doc/failures/q-pulse-read-zero.md). In the function bench of the CI run the pulse crossed half the supply on the first read after wake-up at every corner, and in one more read at SS and at SF.

A write is a self-timed pulse in the high phase. The written row's cell supply droops, its WWL is boosted above VDDP, and the whole word is written, so no cell is half-selected.

From the model bench in the CI run, one run at each corner:

| Figure | tt | ss | ff | fs | sf | Source |
|---|---|---|---|---|---|---|
| Clock to Q, read of 0 after a read of 1, farthest row and column (ns) | 1.234 | 2.119 | 0.864 | 1.581 | 1.680 | model |
| The same on the transistors (ns) | 1.245 | 2.172 | 0.868 | 1.581 | 1.711 | extracted, the model bench's read block |
| Model against the transistors | 0.9 % | 2.4 % | 0.5 % | 0.02 % | 1.8 % | limit 10 % |
| Clock to RWL at 90 % (ns) | 0.564 | 0.889 | 0.407 | 0.739 | 0.709 | model fit |
| Clock to the Q latch opening (ns) | 0.776 | 1.126 | 0.631 | 1.015 | 0.942 | model fit |

The specification's access row is the access bench at SS 1.08 V on the extracted array: 2.198 ns at -20 C and 2.095 ns at 100 C in the CI run, against 4 ns (stretch 2.5 ns). Across temperature at SS it moves little (extracted, `make plot-access` on the design of commit bf6d1be, doc/plots/README.md):

![Read access against temperature at SS 1.08 V](plots/access_temperature_ss.png)

A write of row 5 and two reads at TT, from the record deck waves (extracted, `make plot-waves` on the design of commit bf6d1be, doc/plots/README.md):

![Write and read waveforms at TT](plots/waves_tt.png)

### Power-down and wake-up

The sequencer starts asleep after reset, with the header off, the clamps on and READY low. CLK may stop only while READY or ASLEEP is high.

| Edge | Entry |
|---|---|
| E0, rising, samples SLEEP high | READY falls. An access accepted at E0 completes |
| Falling edge after E1 | ISO rises: wordlines, Q and the precharge gate are clamped, and Q goes low |
| E2, rising | HDR_OFF and ASLEEP rise. The latches keep VDD and their ground rises to the retention level |

| Edge | Wake-up |
|---|---|
| R0, falling, samples SLEEP low | HDR_OFF and ASLEEP fall, VDDP ramps up, READY rises |
| R1, rising | ISO falls, and the access presented at R1 is accepted |

A request withdrawn at E1 or E2 returns to active without switching the header. Q stays low after wake-up until the first read.

In power-down the periphery rail VDDP collapses behind a thick-oxide header, and the read stacks, the precharge row and the write drivers go down with it. The cells' latches keep VDD through their row assists, and their own ground VSSL, which a thick-oxide footer holds at VSS while the macro is awake, rises to a retention level that two small diodes set against the array's own leakage. Every WBL is held at that level. The footer closes at the same falling edge that releases the header, so the latches are back on ground before the first access.

From the CI run, except the records:

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| Wake-up, SLEEP falling to correct read data, VDDP from 0 V | 1.234 cycles | at most 2 | ss | extracted |
| The same with SLEEP falling just after a falling edge | 1.788 cycles | | ss | extracted, record outside CI on the design of the second landing (doc/records.md) |
| VDDP over VDD when ISO falls | 0.982 | at least 0.95 (project row) | ss | extracted |
| Power-down current, array, header and gated periphery, the worse stored pattern | 192.6 nA | at most 1000 (stretch 400) | ff | extracted |
| The same at the typical corner | 5.38 nA | | tt | extracted |
| The same after 40 us, entered through the sequencer | 192.8 nA | | ff | extracted, record outside CI (doc/records.md) |

The power-down current by consumer, the worse of all 0s and all 1s for each (pdcur, CI run):

| Consumer | FF 1.32 V 100 C (nA) | TT 1.2 V 25 C (nA) | Budget at ff (nA) |
|---|---|---|---|
| Cells' latches through VDDCELL at the retention level, with A2 | 157.4 | 4.98 | 180 |
| Header and its drivers, feeding all of the collapsed VDDP | 23.5 | 0.134 | 50 |
| Read stacks and precharge row, drawn from VDDP (part of the header's figure) | 2.13 | 0.001 | 85 |
| Row assists' own sink | 0.41 | 0.001 | 15 |
| ISO driver and the thin-oxide gates it holds | 7.30 | 0.240 | 10 |
| Retention block's footer driver | 3.98 | 0.027 | 10 (from the unallotted 60) |

The retention level is the latches' ground of the asleep array at an operating point, the higher of all 0s and all 1s (retention bench, CI run), and the hold margin is that of a cell whose ground and WBL sit at 250 mV, above every settled level at FS and SF (hnm_ret, 100 mismatch samples):

| Corner | Retention level | Hold margin at 250 mV, mean minus 6 sigma |
|---|---|---|
| FF 1.32 V 100 C | 228.1 mV | |
| FS 1.08 V 100 C | 225.8 mV | 236.4 mV (mean 320.9, sigma 14.1) |
| SF 1.08 V -20 C | 222.9 mV | 268.2 mV (mean 335.4, sigma 11.2) |
| SS 1.08 V -20 C | 289.1 mV | |
| TT 1.2 V 25 C | 214.6 mV | |

From the footer's release, the level takes 2.4 us at FF 1.32 V 100 C and 3.1 ms at SS 1.08 V -20 C to come within 10 % of where it ends (record outside CI, doc/records.md). The data does not depend on the level being settled, since the latches hold at any level between ground and it.

The wake-up from a discharged VDDP at SS (extracted, `make plot-wake` on the design of commit bf6d1be):

![Wake-up from a discharged VDDP at SS](plots/wake_ss.png)

## Electrical figures

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| Read access, clock to Q | 2.198 ns at -20 C, 2.095 ns at 100 C | at most 4 ns (stretch 2.5 ns) | ss | extracted |
| Read noise margin, mean minus 6 sigma, 100 samples | 258.2 mV (mean 369.3 mV, sigma 18.5 mV) | at least 80 mV | fs | schematic |
| Write margin, mean minus 6 sigma, 100 samples | 410.0 mV (mean 594.0 mV, sigma 30.7 mV) | at least 50 mV | sf | schematic |
| Read current over the leakage of 15 idle cells on one RBL | 18440 | at least 100 | ff | extracted |
| Power-down current | 192.6 nA | at most 1000 nA (stretch 400 nA) | ff | extracted |
| Wake-up | 1.234 cycles | at most 2 cycles | ss | extracted |
| Active power, reads and writes alternating at 100 MHz | 256.2 uW | at most 500 uW | tt | extracted |
| Function: unique row patterns, their inverse, power-down and wake-up | 768 bits at every corner | 768 bits | every corner | extracted |
| Lowest VDDP while a WWL is high, over VDD | 0.978 to 0.990 (lowest at ff) | at least 0.95 (project row) | every corner | extracted |
| Highest gate voltage of the boosted wordline path | 1.594 V (SS 1.32 V -20 C) | at most 1.6 V | every corner at 1.08 V and 1.32 V, -20 C and 100 C | schematic row slice |
| Every cell of the written row on its written side as WWL falls, 30 samples, over VDD | 0.922 or more | at least 0.3 (project row) | SS -20 C and 100 C, SF -20 C | schematic row slice |
| RBL capacitance, down to the sense trip | 24.2 fF | at most 25 fF (project row) | ss | model fit, extracted column |
| Read current, down to the sense trip | 24.8 uA | at least 19 uA (project row) | ss | model fit, extracted column |

Every figure of the table is from the CI run. The read butterfly at FS 1.08 V 100 C with its largest square (schematic, nominal sample), and the spread of the write margin at SF 1.08 V -20 C (schematic, 100 samples), both from `make plots` on the design of commit bf6d1be:

![Read butterfly at FS](plots/rnm_butterfly_fs.png)

![Write margin of 100 samples at SF](plots/wm_histogram_sf.png)

## Sequencer

From the CI run.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Failures of the self-checking testbench and reset test, RTL and gates | 0 | 0 | Icarus, RTL and synthesised gates (doc/seqbench.md) |
| Worst setup slack, slow and fast Liberty, 5 % derate | 0.073 ns | at least 0 | flow |
| Worst hold slack, slow and fast Liberty, 5 % derate | 0.120 ns | at least 0 | flow |
| Routing and antenna violations | 0 | 0 | flow |

The slack is timed with the loads that the macro hangs on each output: 110 fF on HDR_OFF (the header, the retention block, the 16 write drivers' sleep and hold switches and the wire) and 20 fF on ISO (the ISO driver and the control), the largest measured over the five corners rounded up (record outside CI, doc/records.md), and an estimated 20 fF on READY and ASLEEP. HDR_OFF has its own gate and a buf_8, and the routed block drives every output from the same cell as the netlist that the benches simulate (doc/seqflow.md).

## Layout

The drawn core sm_array is 46.44 um by 79.06 um (3672 um2) and holds the 16 x 16 cells, three tap columns and the precharge row (doc/layout.md). In the CI run it passes the kit's KLayout DRC with no error and netgen LVS against its schematic (2400 devices), and our own count of LU.b and wide-metal spacing gives 0. The rest of the macro (decoder, control, sense, write drivers, header and row assists) is simulated from its schematics and is not drawn, because the specification asks for a drawn array core alone, so the macro has no full layout and no area figure. The sequencer alone routes in a 100 um square die around a 60 um core with 522.5 um2 of cells.

The lower left corner of the drawn array (`make layout-plot`) and the routed sequencer (`make seqflow-plot`, from the flow run at commit 0f14f32):

![Corner of the drawn array](plots/sm_array_corner.png)

![Routed sequencer](plots/sm_seq_routed.png)

## Open items

Each item that is not met or not built is listed with its reason in signoff/pending. At this landing they are the CPU time of the sign-off (over its budget), the unknown tracking of the write transient by the write margin, the Q pulse inside a read of 0 described above, and two figures of the write that the crossings record misses at fast or 1.32 V corners: the restore's lead before WWL falls and a storage node's rise above its well during the droop (doc/crossings.md).
