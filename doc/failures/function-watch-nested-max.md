# The function bench never finished its measurements

This failure is fixed.

## What failed

Seven function runs (every corner, and three solver variants at ss) were stopped by signoff's 60-minute time-out, with no figure. Each had finished its transient after 32 to 38 minutes and printed the number of data rows, and then ran for more than 20 minutes in the control section without printing anything more (`signoff sim signoff/smiora.toml function --corner ss`, and at every other corner).

## Cause

The VDDP watch took the highest of the 16 write wordlines as `max(max(max(v(wwl0), v(wwl1)), ...), v(wwl15))`, nested fifteen deep. ngspice evaluates that expression in a time that grows far faster than its depth: a 16-source test deck with 9,635 timepoints had not finished it after 60 CPU-seconds, where the same deck's other measurements took 0.04 s. The watch had replaced a sum of the 16 wordlines, which read as a wordline high while VDDP ramped and the unselected wordlines sat a few tens of mV up.

## Fix

The watch compares each wordline with VDD / 2 and counts the comparisons, `(v(wwl0) gt 0.5 * v(vdd)) + ...`, and VDDP counts only where the count is at least one. The test deck measures it in well under a second and finds the expected lowest VDDP.
