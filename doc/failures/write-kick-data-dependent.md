# The boost's kick depends on the word written

This failure is fixed.

## What failed

The first stress deck wrote one word (column 0 from 0 to 1, the rest from 1 to 0) and read 1.522 V at SS 1.32 V -20 C with a 7 um boost capacitor. The write transient on the same design reached 1.605 V at the same point, in the word that writes 15 cells from 0 to 1 (scratch runs of both decks, nominal sample).

## Cause

The selected wordline's load is part of the boosted rail, and the gate charge of the 16 A2 devices depends on their channels. With most cells written from 0 to 1 the kick at SS 1.08 V was 0.25 VDDP, and with most written from 1 to 0 it was 0.19 VDDP.

## Fix

The stress deck writes 0xFFFE over 0x0001, the word that kicks the rail highest, and the boost capacitor went from 7 um to 6.5 um. The highest gate voltage was then 1.566 V at SS 1.32 V -20 C (`signoff sim signoff/smiora.toml wstress` on commit e9c2c44); with the row's wiring and a 7.6 um capacitor it is 1.583 V (write-one-row-wiring.md).
