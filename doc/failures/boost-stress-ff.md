# The proportional boost overstressed the lv devices at FF

This failure is fixed.

## What failed

The first sm_wwlboost, a 100 um2 MIM capacitor kicked by VDDP, lifted VBST to 1.68 V at FF 1.32 V 100 C in the row-slice deck (`signoff sim signoff/smiora.toml wtran --corner ff`), against the 1.6 V limit of the lv models, while giving only 1.43 V at SS 1.08 V -20 C.

## Cause

A capacitive boost is a fixed fraction of VDDP, and the capacitor corners add 10 % at SS and take 10 % at FF, which helps, but the supply moves from 1.08 V to 1.32 V. A fraction big enough for SS -20 C is too big at FF.

## Fix

A clamp of three PMOS diodes in series from VBST to ground, each in its own n-well on its source and switched in only while the boost is up. It conducts above about 1.55 V at FF 100 C and does not conduct below about 1.9 V at SS -20 C, so the capacitor could grow to 169 um2 and the boost now shrinks at fast and hot corners. A single PMOS diode from VBST to VDDP was tried first and did nothing useful: it would need a threshold that is low at FF and high at SS, and the gap between VBST and VDDP is the same at both.
