# Input latches reopened under a write wordline

## What failed

In the wakewrite bench at TT (`signoff sim signoff/smiora.toml wakewrite --corner tt`), the lowest VDDP while a WWL was high came out at 0.945 VDD, against 0.95 in the project's row. The minimum fell at the falling edge, 0.57 ns after CLK fell, while WWL of the written row was still coming down.

## Cause

The input latches opened at the falling edge itself. The next access's data (all 0 after an all-1 write) reached the write drivers about 0.3 ns later, while the written row's WWL was still falling, so WBL could move under an open wordline and the drivers, the latches and the wordline current all loaded VDDP at the same instant. The same race on the address latches could pulse another row's wordline.

## Fix

The input latches now open only when both CLK and CLKW (CLK delayed by two kit delay cells, about 0.7 ns at TT) are low, so every wordline of the access is down before any latched input moves. The set-up time before the rising edge is unchanged. The same bench then gave 0.970.
