# VDDP sagged under the write wordline at TT and FS

This failure is fixed.

## What failed

With the hazards' pattern in the function bench, the lowest VDDP while a write wordline was high was 0.9488 VDD at TT 1.2 V 25 C and 0.9481 VDD at FS 1.08 V 100 C, against the project's 0.95 (0.9501 at FF, 0.963 at SS and SF), from `signoff sim signoff/smiora.toml function --corner tt` and `--corner fs`, with the 28 um header.

## Cause

Every write kicks the boost capacitor (about 0.25 pF) from VDDP, and the charge comes from the VDDP decoupling faster than the header replaces it. The earlier watch summed the wordlines and its figures at the fast corners were void, so this dip had not been read at TT and FS before.

## Fix

The header is 36 um (18 fingers). Runs of the same bench with a 32 um and a 36 um header gave 0.9526 and 0.9559 VDD at TT, and 0.9534 and 0.9571 VDD at FS; the 36 um header was kept for the margin. It costs power-down current: 861.4 nA at 28 um, 885.5 nA at 32 um and 909.6 nA at 36 um (`signoff sim signoff/smiora.toml pdcur --corner ff`), against 1000 nA.
