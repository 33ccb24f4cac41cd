# The write drivers drained the latches' ground in power-down

This failure is fixed.

## What failed

The first power-down state held every WBL at the latches' ground VSSL through a small NMOS in the write driver, and kept the driver's pull-up on VDDP and its pull-down on VSS. With the array asleep at FF 1.32 V 100 C (the array, its row assists, write drivers and retention block at an operating point, VDDP held at 0 and at 0.05 V), VSSL settled at only 0.09 V and the cells' latches drew 190 to 217 nA, over their 180 nA budget.

## Cause

With WBL at 0.2 V, each write driver sank 73 to 690 nA out of VSSL, depending on where the collapsed VDDP sat: its 1.6 um pull-down leaked to VSS, and its 2 um pull-up, whose gate and source sit on the collapsed rail, conducted from WBL into VDDP. Sixteen drivers outweighed the array's own leakage, so the retention level could not rise, and the level then depended on VDDP, which no bench of the array can fix.

## Fix

The pull-down returns to VSSL, so it has no voltage across it in power-down, and a PMOS switched off by HDR_OFF sits above the pull-up, so WBL no longer reaches VDDP. The hold switch then holds WBL exactly at VSSL. With the two diodes of the retention block, VSSL settles at 0.20 to 0.29 V over the corners and the asleep array draws 157 nA at FF 1.32 V 100 C (retention bench).
