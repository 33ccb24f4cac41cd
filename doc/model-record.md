# Long record of the model

The real-number model (rtl/smiora_model.sv, with the sequencer's RTL inside) runs through 10,000 accepted random reads and writes in Icarus, with random SLEEP requests between them. It uses the harness of the sequencer's testbench (doc/seqbench.md), so the handshake outputs are compared with the expected handshake at every half cycle and every read is checked against the reference memory at the falling edge after it. It runs outside CI, as a make target whose result is recorded here.

Each cycle presents a read (40 %), a write (40 %) or nothing. About one cycle in 40 raises SLEEP for 1 to 8 rising edges, with accesses presented at each of them, so a request is withdrawn at E1, withdrawn at E2 or goes into power-down. A quarter of the power-downs are released just after a falling edge, and the clock is held high or low for 1 to 4 periods now and then while READY or ASLEEP is high. The seed is fixed (1) and the run stops at a count of accepted accesses, not at a time.

## Run

`make model-record`, that is `python3 scripts/seqbench.py --record`, on commit 243c9a6 with Icarus Verilog 13.0. The run on commit 6404e10, before the model's Q clamp was mended, gave the same counts.

| Count | Value |
|---|---|
| Accepted accesses | 10000 |
| Reads, every one checked at its falling edge | 4997 |
| Writes | 5003 |
| Accesses refused while READY was low | 874 |
| SLEEP requests | 304 |
| Power-downs (header switched off) | 226 |
| Wake-ups (including the one after reset) | 227 |
| Requests withdrawn at E1 / at E2 | 41 / 37 |
| Releases just after a falling edge | 50 |
| Clock holds while active / while asleep | 59 / 61 |
| Checks | 233497 |
| Failures | 0 |
| CPU time of vvp | 0.74 s |

The run has no reset after the first one. Resets at odd times in every state are in the directed bench (doc/seqbench.md).
