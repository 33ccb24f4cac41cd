# The boosted path passed 1.6 V at FF with worst-case capacitors

This failure is not fixed yet; it is listed in signoff/pending.

## What failed

At FF 1.32 V 100 C with worst-case resistors and capacitors, a crossing of the specification's ranges outside the locked corners, the highest gate voltage of the boost, the WWL drivers and A2 in the row-slice deck is 1.604 V against the lv models' 1.6 V (`signoff sim signoff/records/outside_ci.toml wtran --corner ff_worst_rc --samples 0`). With the 28 um header it was 1.598 V, and at the locked ff corner (best-case capacitors) it is 1.575 V in the CI run.

## Cause

The boost capacitor is about 10 % larger with worst-case capacitors, and the 36 um header, widened so that VDDP stays within 5 % of VDD under every write wordline, holds VDDP up through the kick, so the boosted rail starts from a higher level. The three-diode clamp, which starts to conduct at about 1.55 V at FF 100 C, already leaves the rail at 1.575 V at the locked ff corner, so 25 mV of margin is all there is for both changes.

## Fix

Not made. The next step is a clamp that conducts a little lower at fast and hot corners (wider diodes, or the clamp switched in earlier), checked against the write of 1 at SS and SF with 30 mismatch samples, where the smallest spare is 0.857 ns in the CI run.
