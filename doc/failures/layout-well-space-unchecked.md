# The kit deck does not see the space between wells on different supplies

This failure is open. The layout keeps the space by construction.

## What failed

A first planted fault drew the VDDCELL well 0.15 um closer to the VDD well of E1, 1.65 um apart instead of the 1.8 um that NW.b1 asks for wells on different nets. The kit's deck ran NW.b1 and found nothing, so the fault was not caught.

## Cause

The deck builds its nets through Activ as drawn, channels included, so every transistor joins its source and drain. VDD and VDDCELL then meet through the cell's transistors and look like one net, and NW.b1 only measures wells on different nets.

## Fix

None in the kit deck. The planted fault is now a shifted VSS rail, which the deck reports as M1.b. The well space is 1.80 um in the script (band B), and a check of it would have to come from our own script, with the wells' nets taken from their ties.

## Command

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=FAULTY.gds --table=nwell --no_density
