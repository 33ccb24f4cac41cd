# QB stayed above the drooped row supply

This failure is fixed.

## What failed

With the n-well of L1 and L2 on VDDCELL and the droop started together with WWL, a write of 1 at SS 1.08 V -20 C did not flip within 3 ns even with WWL at 1.23 V. The run was a scratch transient of one cell and one cell writing 0, with VDDCELL and WWL from sources with 0.1 ns to 0.3 ns edges (no mismatch). QB of the cell written 1 stayed near 0.8 V while VDDCELL sat at 0.55 V.

## Cause

QB can only follow VDDCELL down through L2, whose gate is Q. Once A2 lifts Q, L2's gate-source voltage shrinks below its threshold (about 0.55 V for a slow PMOS at -20 C, with no body effect now), so QB floats, is lifted a little by coupling from Q, and keeps D1 on against A2. The DC sweeps had shown a wide margin because they give QB unlimited time.

## Fix

WAS droops the row one delay cell (about 0.5 ns at SS) before WWL rises, so QB has followed VDDCELL down while Q is still low and L2 fully on. WAS also stays high one delay cell after WWL falls (see the note on the restore). A2 went from 0.3 um to 0.5 um and the boost to about 1.5 V at SS -20 C, which the row-slice deck (wtran) then showed to flip every sample.
