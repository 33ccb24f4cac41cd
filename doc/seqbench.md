# Sequencer testbench

The power-down sequencer is checked in Icarus Verilog around the model of the macro, which instantiates sm_seq. The testbench keeps its own expected handshake (tb/seq_reference.sv), written from the entry and wake-up tables of the architecture: E0, E1 and E2 are sampled on rising edges, R0 on a falling edge, and R1 is the rising edge after R0. A request withdrawn at E1 or E2 returns to active at that edge without switching the header. An access counts as accepted at a rising edge where EN and the expected READY are both high, and a reference memory tracks what was written.

The clock runs at 100 MHz and the inputs change 1 ns after each rising edge, as from the user's flops. SLEEP and RST_N also change at other times where a case needs it. READY, ASLEEP, ISO and HDR_OFF of the sequencer are compared with the expected values 2.5 ns after every edge and during clock holds. Q is compared with the expected word at every falling edge (the read sample) and at the same sample points, and must be low while ISO is high. Q gets 2 ns to follow a rise of ISO before it is checked, and is not checked while a read accepted at the last edge is still in flight. Any unknown output counts as a failure.

## Runs

`make seqbench`, that is `python3 scripts/seqbench.py`, and the sign-off bench seqbench run four things. Each bench prints its failures, one line each with the case and the cycle, and the script prints the sum as `failures = N`. It exits non-zero if anything fails to compile or run, if a bench ends without its count, or if it prints a line the script does not read.

| Run | Sequencer | What it checks |
|---|---|---|
| rtl bench | rtl/sm_seq.sv | The directed cases below |
| gate bench | build/seq/sm_seq.v with the kit's cell models | The same cases on the synthesised netlist |
| rtl reset | rtl/sm_seq.sv | Reset test, four variants |
| gate reset | build/seq/sm_seq.v with the kit's cell models | Reset test, four variants |

The gate runs use a renamed copy of the netlist behind 0.1 ns of output delay (tb/seq_gates.sv). The kit's flops switch in the same time step as the clock edge, and without the delay the model could sample READY after the edge's own update. The cells' timing arcs are not simulated. The reset test starts with every flop unknown, checks that the outputs are unknown before the first edge, and then asserts and releases RST_N with the clock running (SLEEP high or low), held low, or held high. Every output of the sequencer and of the model must then be 0 or 1 through a wake-up, accesses and a power-down. The RTL turns unknown flops known at its first clock edge, so only the gate runs are an honest test of reset.

## Directed cases

| Case | What it covers |
|---|---|
| Reset at power-up, first wake-up | Reset state, write accepted at R1, every word written |
| Entry and wake-up, read at E0 and R1 | Read at E0 accepted, write at E1 and read at E2 refused, write at R0's rising edge refused, read at R1 and write at R1 + 1 accepted |
| Entry and wake-up, write at E0 and R1 | The same edges with reads and writes swapped |
| SLEEP just after a falling edge | Entry at the next rising edge, release that waits a whole cycle for R0 |
| SLEEP high for one cycle | Withdrawn at E1, access at E1 refused, the next accepted |
| Withdrawn at E2 | ISO high for half a cycle, READY back at E2, header never switched |
| SLEEP high between two rising edges | No entry |
| SLEEP low for one cycle while asleep | Wake-up and a new E0 at R1 + 1 |
| SLEEP low across one falling edge | R1 that is also E0, access at R1 accepted |
| Reset in every state | Active (twice), drain, isolate before and after ISO rises, off, and between R0 and R1, at odd times |
| Clock held | Low and high while READY is high, high and low while asleep with SLEEP falling during the hold, low between R0 and R1 |

Every word written so far is read back after each wake-up.

## Results

On commit 243c9a6 with Icarus Verilog 13.0, `python3 scripts/seqbench.py` printed `failures = 0`, and the specification's limit is 0.

| Run | Checks | Failures |
|---|---|---|
| rtl bench | 7581 | 0 |
| gate bench | 7581 | 0 |
| rtl reset, variants 0 to 3 | 1054 | 0 |
| gate reset, variants 0 to 3 | 1054 | 0 |

The first run, on commit 6404e10, printed `failures = 24`, 12 each in the RTL and gate benches, all in the case "reset in active, 0.3 ns after an accepted read". The model then clamped Q once, 0.2 ns after ISO rose, and the read accepted just before the reset still reached Q later, so Q showed 0x0900 while ISO was high and kept it after the wake-up. The sequencer's outputs were correct. The model now holds Q low for as long as ISO is high and drops a read that ISO overtook, as the sense latch's reset does in the transistors (doc/failures/model-q-clamp.md).

With the planted fault (tests/faults/seq_wake_not_cleared.patch, a wake request that is not cleared after wake-up) applied to a clone of commit 6404e10 and `make seq` rerun, the script printed `failures = 732`. The fault is a [[fault]] entry of the sign-off, so CI plants it again on every run.
