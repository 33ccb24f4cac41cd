# The row supply came back before WWL was down

This failure is fixed.

## What failed

With WAS and WWL ending together, VDDCELL began to return (a tenth of its droop) 3 ps to 16 ps before WWL had fallen below 0.1 VDD at every corner, and at FF the restore search found nothing because it had started before WWL's half-fall (`signoff sim signoff/smiora.toml wtran --corner ss`, and at ff, tt and fs).

## Cause

The series header of the row assist turns on through MHEAD2 as soon as WWL drops below VDD minus a PMOS threshold, which is about half-way down.

## Fix

WAEN is now the OR of the write pulse and the pulse delayed by one delay cell, so WAS stays high about 0.4 ns after WWL falls and MHEAD1 keeps the header off until then. The restore now starts 0.30 ns to 0.43 ns after WWL is down over 60 mismatch samples at SS (-20 C and 100 C).
