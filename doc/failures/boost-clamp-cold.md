# The clamped boost passed 1.6 V at 1.32 V and -20 C

This failure is fixed.

## What failed

The row slice with the nominal sample printed a highest gate voltage of the boosted path of 1.786 V at SS 1.32 V -20 C, 1.703 V at TT 1.32 V -20 C and 1.617 V at FF 1.32 V -20 C, against 1.532 V at the locked ff corner (FF 1.32 V 100 C), which was the only point the wstress rows covered. The kit's lv models set VGS_MAX, VGD_MAX and VGB_MAX at 1.6 V.

## Cause

The boost capacitor was sized for a kick of about half of VDDP, and a clamp of three PMOS diodes to ground held the rail down at fast and hot corners. The clamp's threshold moves by hundreds of millivolts with process and temperature. Slow and cold PMOS turn on late while the kick still grows with VDDP, so at 1.32 V and -20 C the clamp held nothing. The same clamp bled the plateau by 12 to 13 % at SF -20 C, where the write needed the boost.

## Fix

The kick is bounded by construction. The boost capacitor is 6.5 um square (about 63 fF), and with the rail, the drivers' wells and the selected wordline it lifts VBST by about 0.22 VDDP at most, so VBST can never exceed VDDP (1 + k). The clamp is gone. wstress now runs at every corner at 1.08 V and 1.32 V and at -20 C and 100 C with the word that kicks the rail highest, and its highest figure is 1.566 V at SS 1.32 V -20 C (`signoff sim signoff/smiora.toml wstress` on commit e9c2c44). Once the row slice carried the drawn array's wiring the capacitor went to 7.6 um square (about 87 fF), and the highest figure is 1.583 V at the same point (write-one-row-wiring.md). The write of 1 that the smaller kick makes harder is closed by a wider A2, a droop that starts four delay cells ahead of WWL and a restore under the wordline (write-one-qb-stranded.md).
