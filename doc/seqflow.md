# The sequencer's OpenROAD flow

The sequencer sm_seq is hardened with the stock OpenROAD flow (ORFS) on the ihp-sg13g2 platform. `make seqflow` runs scripts/seqflow.py, which takes the netlist of our own synthesis (build/seq/sm_seq.v from `make seq`, the one that smiora simulates) to a routed and filled block in build/seqflow/, times the routed block one Liberty corner at a time and prints the three figures that the seqflow bench hands to signoff:

| Figure | What it is |
|---|---|
| setup_slack_ns | Worst max-delay slack at the slow and fast corners with a 5 % derate. Setup, recovery and output paths count |
| hold_slack_ns | Worst min-delay slack at the same corners. Hold, removal and output hold count |
| violations | DRC violations left by the detailed router, plus nets that break the antenna rule |

The flow's settings are in flow/sm_seq/config.mk. The flow starts from our synthesised netlist (SYNTH_NETLIST_FILES), so its own synthesis step only copies it in. Only the inputs get port buffers. Before floorplanning, flow/sm_seq/keep_drivers.tcl marks the driver of every output and HDR_OFF's gate dont_touch, so the routed block drives its outputs from the cells that smiora simulates. The flow repairs timing at both corners (CORNERS = slow fast) with a 0.1 ns setup and hold margin. The die is 100 um square around a 60 um core, which leaves room for the platform's power ring and one TopMetal stripe of each direction. The clock tree keeps within the Liberty fanout limit of 8 (sink clusters of 8, buffers 100 um apart) and has no dummy loads, whose open outputs the slack report would count as drivers without parasitics. Routing uses tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a layer adjustment of 0.3. Only plain fill cells are placed, because decap cells break rule M1.b. The router's seed is fixed (OR_SEED 1). NUM_CORES comes from `nproc` unless it is set in the environment, and the script falls back to /opt/orfs/flow when FLOW_HOME is unset.

## Timing report

For each corner the script starts its own openroad session (flow/sm_seq/report_slack.tcl). It reads 6_final.odb, only that corner's Liberty (sg13g2_stdcell_slow_1p08V_125C or sg13g2_stdcell_fast_1p32V_m40C), our constraint file and the flow's OpenRCX extraction 6_final.spef, and propagates the clock. Cell and net delays are derated by 0.95 early and 1.05 late. The figures are the worst over both corners.

The script exits non-zero and says why when the synthesised netlist is missing, the flow fails, a report or result is missing, a figure cannot be read, `check_setup` finds an unconstrained endpoint, an unclocked register or a loop, any driver lacks extracted parasitics, OpenSTA prints a warning or error, the router's DRC report and its metrics disagree, or an output of the routed block is driven by another cell than in the synthesised netlist.

## Constraints

CLK is 100 MHz (10 ns). The falling-edge flops are timed as they are, so every path between a rising-edge and a falling-edge flop gets half a period. Nothing is false-pathed.

| Port | Constraint | Why |
|---|---|---|
| SLEEP | input delay 2.0 ns max, 0.1 ns min from the rising edge, driven by sg13g2_buf_4 | Comes from a rising-edge flop of the user's CLK domain. Its path to the falling-edge wake flop gets the 3 ns left of the half cycle. The minimum is a kit flop's fastest clock to output (0.12 ns at the fast corner) |
| RST_N | the same as SLEEP | We assume the user releases the reset from a rising-edge flop of the CLK domain, so its recovery and removal are timed at both edges. The assertion is asynchronous |
| READY, ASLEEP | output delay 2.0 ns max, 0 min, 20 fF | READY meets EN in the control's input latch, which closes just after the rising edge, and the user samples both at the rising edge. READY rises at a falling edge during wake-up, so it has 3 ns there |
| ISO | output delay 4.0 ns max against both edges, 0 min, 20 fF | The periphery gets 4 ns of the half cycle after each edge: the clamps settle before the header switches off. ISO drives the ISO driver sm_isodrv and the control, 16.6 to 19.1 fF over the five corners |
| HDR_OFF | the same as ISO, 110 fF | VDDP ramps for 4 ns after release before ISO falls (Smiora architecture, section Budgets). HDR_OFF drives the header, the retention block, the sleep and hold switches of the 16 write drivers and a 20 fF wire, 98.6 to 109.4 fF over the five corners |

With both edges as references, every ISO and HDR_OFF transition must settle within 1 ns of the edge that launches it, which is the tightest path of the block. The loads of ISO and HDR_OFF are the largest that the seqload record measured on the macro's own circuits, rounded up (`make seqload`, doc/records.md). READY and ASLEEP keep an estimate of 20 fF.

HDR_OFF has a gate and a driver of its own, a nor2_2 right behind the flops rise_off and fall_wake and a buf_8 into the load. The RTL writes them as the behavioural module sm_seq_header_drive, and scripts/synth_seq.tcl puts the kit cells of rtl/sm_seq_header_drive_sg13g2.v in its place. The flop rise_off resets to one and is stored inverted, so its own output feeds the nor2 with no inverter between. ASLEEP has the same function from separate gates, and the nor2 still has one rising-edge and one falling-edge input, so HDR_OFF cannot glitch.

## Results

From `NUM_CORES=2 make seqflow` at commit 0f14f32, and the same figures from `signoff sim signoff/smiora.toml seqflow --out build/seqflow-sim` at that commit:

| Figure | Slow 1.08 V 125 C | Fast 1.32 V -40 C | Reported | Worst path |
|---|---|---|---|---|
| Setup slack | 0.073 ns | 0.607 ns | 0.073 ns | falling-edge flop fall_wake through HDR_OFF's gate and driver to HDR_OFF, slow |
| Hold slack | 0.153 ns | 0.120 ns | 0.120 ns | SLEEP to a rising-edge flop, fast |
| Violations | | | 0 | the detailed router cleared the 16 violations of its first iteration, and no net breaks the antenna rule |

Every output leaves the routed block from its synthesised driver: ASLEEP from an inv_1, HDR_OFF from the buf_8, ISO from a nor2_1 and READY from an o21ai_1. The block has 27 cells after synthesis (6 of them flops). The flow adds a clock tree of three buf_2, a buf_1 on each input and one on fall_wake's other loads, and gives fall_wake's flop drive 2, for 33 cells and 522.5 um2 in all. The make run took 55 s of wall time and 61 s of CPU time (45 s user, 16 s system) on 2 cores, and the signoff run of the bench 49 s, at most 0.6 GB in one process.

![Routed sequencer](plots/sm_seq_routed.png)

The picture is made by `make seqflow-plot` (doc/plots/plot_seqflow.py, KLayout) from the run's GDS. The TopMetal ring and stripes are hidden.

## What is not covered

- The parasitics are the flow's one OpenRCX extraction at nominal RC for both corners. No minimum or maximum RC corner is extracted.
- The block's GDS has not been through KLayout DRC or LVS. The router's own DRC and antenna checks are the only layout checks here.
- The ngspice benches simulate the synthesised netlist that the flow starts from, not the routed one. The clock tree, the buffers on the inputs and on fall_wake and the larger flop of fall_wake are in the routed block only. The outputs' drivers are the same in both, which scripts/seqflow.py checks by cell and instance name.
- The loads of READY and ASLEEP are estimates, not measured on the macro.
- The corners are the kit's Liberty corners, not the project's transistor corners.
