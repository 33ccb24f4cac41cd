# The sequencer's OpenROAD flow

The sequencer sm_seq is hardened with the stock OpenROAD flow (ORFS) on the ihp-sg13g2 platform. `make seqflow` runs scripts/seqflow.py, which takes rtl/sm_seq.sv from synthesis to a routed and filled block in build/seqflow/, times the routed block one Liberty corner at a time and prints the three figures that the seqflow bench hands to signoff:

| Figure | What it is |
|---|---|
| setup_slack_ns | Worst max-delay slack at the slow and fast corners with a 5 % derate. Setup, recovery and output paths count |
| hold_slack_ns | Worst min-delay slack at the same corners. Hold, removal and output hold count |
| violations | DRC violations left by the detailed router, plus nets that break the antenna rule |

The flow's settings are in flow/sm_seq/config.mk. Synthesis reads the RTL through slang with `-nofsm`, as our own synthesis does, so the named state flops that keep the output gates glitch-free survive. The flow repairs timing at both corners (CORNERS = slow fast) with a 0.1 ns setup and hold margin. The die is 100 um square around a 60 um core, which leaves room for the platform's power ring and one TopMetal stripe of each direction. The clock tree keeps within the Liberty fanout limit of 8 (CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100). Routing uses tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a layer adjustment of 0.3. Only plain fill cells are placed, because decap cells break rule M1.b. The router's seed is fixed (OR_SEED 1). NUM_CORES comes from `nproc` unless it is set in the environment, and the script falls back to /opt/orfs/flow when FLOW_HOME is unset.

## Timing report

For each corner the script starts its own openroad session (flow/sm_seq/report_slack.tcl). It reads 6_final.odb, only that corner's Liberty (sg13g2_stdcell_slow_1p08V_125C or sg13g2_stdcell_fast_1p32V_m40C), our constraint file and the flow's OpenRCX extraction 6_final.spef, and propagates the clock. Cell and net delays are derated by 0.95 early and 1.05 late. The figures are the worst over both corners.

The script exits non-zero and says why when the flow fails, a report or result is missing, a figure cannot be read, `check_setup` finds an unconstrained endpoint, an unclocked register or a loop, any driver lacks extracted parasitics, OpenSTA prints a warning or error, or the router's DRC report and its metrics disagree.

## Constraints

CLK is 100 MHz (10 ns). The falling-edge flops are timed as they are, so every path between a rising-edge and a falling-edge flop gets half a period. Nothing is false-pathed.

| Port | Constraint | Why |
|---|---|---|
| SLEEP | input delay 2.0 ns max, 0.1 ns min from the rising edge, driven by sg13g2_buf_4 | Comes from a rising-edge flop of the user's CLK domain. Its path to the falling-edge wake flop gets the 3 ns left of the half cycle. The minimum is a kit flop's fastest clock to output (0.12 ns at the fast corner) |
| RST_N | the same as SLEEP | We assume the user releases the reset from a rising-edge flop of the CLK domain, so its recovery and removal are timed at both edges. The assertion is asynchronous |
| READY, ASLEEP | output delay 2.0 ns max, 0 min, 20 fF | READY meets EN in the control's input latch, which closes just after the rising edge, and the user samples both at the rising edge. READY rises at a falling edge during wake-up, so it has 3 ns there |
| ISO | output delay 4.0 ns max against both edges, 0 min, 10 fF | The periphery gets 4 ns of the half cycle after each edge: the clamps settle before the header switches off. ISO drives the buf_4 that feeds the clamps |
| HDR_OFF | the same as ISO, 5 fF | VDDP ramps for 4 ns after release before ISO falls (Smiora architecture, section Budgets). HDR_OFF drives the header's own driver |

With both edges as references, every ISO and HDR_OFF transition must settle within 1 ns of the edge that launches it, which is the tightest path of the block.

## Results

From `NUM_CORES=2 make seqflow` at commit 792203a, and the same figures from `signoff sim signoff/smiora.toml seqflow --out build/seqflow-sim` at that commit:

| Figure | Slow 1.08 V 125 C | Fast 1.32 V -40 C | Reported | Worst path |
|---|---|---|---|---|
| Setup slack | 0.154 ns | 0.643 ns | 0.154 ns | falling-edge flop fall_wake to HDR_OFF, slow |
| Hold slack | 0.177 ns | 0.130 ns | 0.130 ns | SLEEP to rise_ready, fast |
| Violations | | | 0 | the detailed router cleared the 25 violations of its first iteration, and no net breaks the antenna rule |

The block has 25 cells after synthesis (6 of them flops) and 37 after the flow's buffering and clock tree, 584 um2 of cells in all. The run took 48 s of wall time and 57 s of CPU time (42 s user, 14 s system) on 2 cores, and at most 0.6 GB in one process. The signoff run of the bench took 49 s.

![Routed sequencer](plots/sm_seq_routed.png)

The picture is made by `make seqflow-plot` (doc/plots/plot_seqflow.py, KLayout) from the run's GDS. The TopMetal ring and stripes are hidden.

## What is not covered

- The parasitics are the flow's one OpenRCX extraction at nominal RC for both corners. No minimum or maximum RC corner is extracted.
- The block's GDS has not been through KLayout DRC or LVS. The router's own DRC and antenna checks are the only layout checks here.
- The ngspice benches simulate the netlist of scripts/synth_seq.tcl, not this flow's netlist. Both come from the same RTL, but their equivalence is not checked.
- The corners are the kit's Liberty corners, not the project's transistor corners.
