# Row assist left VDDCELL floating while writing 0

## What failed

The first row assist had the PMOS header (gate WWL) and, as its only pull-down, a diode-connected PMOS (MLEVEL) in series with an NMOS switch (MPULL). In the wm testbench at SF 1.08 V -20 C without mismatch (plain ngspice, other 15 cells of the row holding 0), the write-0 margin came out at 108 mV, against 271 mV when the rest of the row held 1.

## Cause

The diode sinks current only above its threshold and nothing sources current into VDDCELL once the header is off. While WBL was swept down, VDDCELL followed the written cell's Q through L1 and sagged to 0.24 V, so the QB inverter's trip point sank with it. The level depended on the data in the rest of the row.

## Fix

An NMOS follower (MFOLLOW, drain VDD, gate WWL) now holds VDDCELL near WWL minus an NMOS threshold. With it, the same run gave 249 mV, and the level moved by 20 mV between a row of 0s and a row of 1s. Widening the follower to 2 um raised the write-0 margin to 273 mV (write 1: 305 mV) at a write current of 2.7 uA (TT 1.2 V 25 C).

The follower assist was later replaced by the collapse-and-restore assist described in the note on slow writes of 1.
