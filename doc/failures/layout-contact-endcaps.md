# Contact and via pads of the first drawn cells

This failure is fixed.

## What failed

In the first version of the cells, Magic's DRC marked 45 places in the bit cell and 24 in the precharge cell where Metal1 had no endcap over a contact (M1.c1), 21 places where a via had too little Metal1 or Metal2 around it (V1.c1, M2.c1, V2.c1), and 6 Metal1 pads of the precharge cell under the minimum area of 0.09 um2 (M1.d).

## Cause

The pads were drawn as the contact square itself, or as the via plus 0.005 um on each side. The kit wants 0.05 um of Metal1 beyond a contact on two opposite sides (M1.c1), the same beyond a via cut on Metal1 and Metal2 (V1.c1, M2.c1), and the minimum areas hold for isolated pads too.

## Fix

Every pad now reaches 0.05 um past its contact or via cut on two opposite sides, along the wire where there is one, and isolated pads are lengthened to their minimum area (0.09 um2 on Metal1, 0.144 um2 on Metal2 to Metal4).

## Command

    make layout
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

and in Magic: `gds read build/layout/sm_array.gds; load sm_bitcell; drc style drc(full); drc check; drc listall why`.
