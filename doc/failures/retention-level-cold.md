# The retention level rose to 0.5 V at the cold corners

This failure is fixed.

## What failed

With one NMOS diode of 0.15 um setting the retention level, the asleep array settled at 0.49 V at SF 1.08 V -20 C and 0.47 V at SS -20 C, against 0.23 to 0.26 V at the hot corners. At SF it drew 202 nA from VDD where about 2 nA was expected.

## Cause

Cold, the NMOS diode's current falls faster than the leakage of the latches' PMOS, above all at SF, so the level climbs until the diode catches up. WBL is held at the level, and WBL is also the drain of the write driver's pull-up, a p+ region in the collapsed VDDP well, which then sat 0.49 V forward biased. The 202 nA was that junction.

## Fix

A PMOS diode of 0.3 um in a well of its own on VSSL stands beside an NMOS diode of 0.3 um. The PMOS diode tracks the latches' PMOS and the NMOS diode their NMOS, so the level stays between 0.20 and 0.29 V at every corner, the highest at SS -20 C. The project row retention_well holds it under 0.4 V at every corner.
