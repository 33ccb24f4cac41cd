# Smiora

Smiora is a 256-bit SRAM hard macro for IHP SG13G2, organised as 16 words of 16 bits. It is a scratchpad for an accelerator core that sleeps most of the time, so it reads in about a nanosecond at 100 MHz, keeps its data in a power-down that switches its periphery off, and wakes within two clock cycles.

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
 |        VDDP |  +----+------------+         +-----------+
 +--+---+---+--+       | WBL[15:0]
    |   |   |    +-----v-----------------+
    |   |   +--> | sm_array: 16 x 16 9T  |
    |   WAS      | cells, precharge and  |  VDD
    |   |        | keeper                |
    | sm_rowassist (16) -> VDDCELL[15:0] |
    |            +-----+-----------------+
    +-- RWL, WWL       | RBL[15:0]
                 +-----v-----------------+
                 | sm_sense (16): skewed |
                 | inverter, Q latch     |----> Q[15:0]
                 |                  VDDP |
                 +-----------------------+
```

## Results

Every figure below is from the schematic (the array is not drawn yet) and comes from the sign-off run named in its row.

RESULTS_TABLE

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

A write collapses the written row's cell supply (VDDCELL) at the rising edge through its row assist, raises WWL about half a nanosecond later, and restores VDDCELL about 2 ns before the falling edge with WWL still high. With the supply down, QB drains through L2 while Q is still low, A2 then lifts Q, and the latch regenerates from the value that A2 forced when its supply returns. The input latches reopen only after every wordline of the access is down, so WBL and the predecoders never move under a wordline.

Power-down follows the sequencer's handshake. The edge that samples SLEEP high drops READY, ISO rises half a cycle after the next edge and clamps the wordlines, the assist selects and Q, and the edge after that switches the header off and raises ASLEEP. Wake-up is sampled on a falling edge, which releases the header and raises READY. ISO falls at the next rising edge, which also accepts the first access.

## Tools

The project needs ngspice, xschem, Yosys and the `signoff` command, with the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (numpy, scipy, pytest, matplotlib). `signoff` is the project's sign-off: it runs the benches at the locked corners and holds every figure to the specification.

## Set-up and use

On a fresh machine these two commands do all the set-up. The first builds everything from source and runs the main job, the function bench of the whole macro at the typical corner. The second runs the tests.

```
make function
make test
```

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`. One bench at one corner can be run while designing with `signoff sim signoff/smiora.toml BENCH --corner tt`.

CPU_TIME_LINE

## Files

| Path | Contents |
|---|---|
| xschem/ | Leaf cells: sm_bitcell, sm_rowassist, sm_precharge, sm_sense, sm_wdrv, sm_wldec, sm_header |
| spice/ | sm_array, sm_rowdec, sm_ctrl and the top level smiora, typed out by scripts/gen_netlists.py |
| rtl/ | The sequencer sm_seq, synthesised by scripts/synth_seq.tcl and converted to SPICE by scripts/verilog_to_spice.py |
| benches/ | ngspice decks. The whole-macro decks are typed out by scripts/gen_benches.py |
| smiora/ | Measurement scripts that the benches call: butterfly, write trip, access time, the reference memory check, wake-up and hazards |
| signoff/ | The sign-off configuration, the locked limits and the list of open items |
| doc/ | The design review table, the failure notes and the records of attempts |
