# Whole-macro transients stopped with a timestep too small

## What failed

The wake and wakewrite benches stopped with "Timestep too small ... trouble with node vdd". With Gear integration, reltol 1e-3 and KLU, wakewrite at TT stopped at 41.3 ns, a few hundred picoseconds after the header turned on (`signoff sim signoff/smiora.toml wakewrite --corner tt`). With trapezoidal integration it ran through at TT and FS but stopped at 3.6 ns at SS, before the first clock edge, and at 41.1 ns at FF.

## Cause

There were two causes. The stop before the first edge came from the array: with no initial state, every one of the 256 symmetric cells solved to its metastable point (Q and QB both at 0.53 V at SS) in the operating point, and the transient failed when they began to tip. The stops after release come from the header charging VDDP and its 4.5 pF of decoupling from 0 V in about 3 ns while every latch on VDDP resolves. In a scratch copy of the wakewrite deck, replacing the MIM decap by MOS gate capacitance still failed, while taking the capacitance away ran through.

## Fix

Every whole-macro bench now starts with each cell in a fixed state and VDDP at 0 V (`.ic`), as after power-up and reset. The decks use trapezoidal integration with reltol 1e-3 and a largest step of 0.1 ns. In scratch runs of the wakewrite deck this ran through the header turn-on at FF (48 ns in 142 s) and SS (50 ns in 127 s). Tighter absolute tolerances (abstol 1e-10, vntol 1e-5, chgtol 1e-15) with 0.5 ns steps also converged, but the first 60 ns of the function bench at TT took 309 s with them against 230 s with 0.1 ns steps, and steps up to 0.2 ns at the default tolerances took 349 s for the first 50 ns of wakewrite at FF. The cell benches keep the configuration's Gear integration.
