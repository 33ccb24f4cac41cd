# Model read bitline fast by 0.2 ns

## What failed

The first fit of the model missed the transistors by 12.5 % at SS 1.08 V -20 C (`signoff sim` of the model bench at ss, on the working copy before commit f418b44). It gave 1.938 ns against 2.215 ns on the whole macro with the extracted array. The read block's own discharge, from RWL at 50 % to the RBL at the sense trip, took 0.775 ns, but the equation C_RBL (VDD - V_trip) / (I_cell - I_keeper) gave 0.570 ns.

## Cause

Two things made the equation fast. The cell's read stack (E2 and E3 in series, both on RWL) barely conducts until RWL is close to its top, and RWL takes about 0.15 ns from 50 % to 90 % at SS -20 C, so the discharge starts late. The read current was also taken in DC with RWL at VDD, while the wordline driver sits on VDDP and RWL only reaches about 0.99 VDD. The stack's overdrive is small at -20 C, so that 1 % cost about 5 % of the current.

The decode block was also fast by 43 ps at 50 %, because it clocked 2 flip-flops where the access bench clocks 16 Q flip-flops and the sequencer.

## Fix

The decode stage now runs from CLK to RWL at 90 % of its own level, and the column block takes the read current with RWL at the level the read block measured, and the sense trip with VDDP at its level. The read block now carries the sequencer, the header and every Q load of the access bench. The error fell to 3.7 % at ss, and 1.4 to 3.7 % over the five corners.
