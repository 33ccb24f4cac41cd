# The model bench failed at SS and FF after the sequencer's new HDR_OFF driver

This failure is fixed.

## What failed

In the clean-clone CI run of commit ce55bf3, the first with HDR_OFF's own gate and buf_8, the model bench gave no value at two corners, so model_access_error, rbl_capacitance and read_current failed, and with them the planted fault sense_pmos_wide. At SS the column block read a cell current of 0.57 uA where it had read 24.9 uA, and the model's access bench stopped because the keeper (2.5 uA) outweighed it. At FF the read block stopped at 10.98 ns with "Timestep too small ... trouble with node vdd", just after the falling edge that releases the header.

## Cause

Neither cause is in the circuit. The column block sweeps RBL in a DC analysis with the cell free to hold its 0. Where the sense stage on RBL trips, near 0.54 V at SS, Newton's method failed, and the fallback landed the cell's latch on its metastable point (Q 0.554 V, QB 0.531 V), which turns the read stack almost off. The sweep ran at the RWL and VDDP levels that the read block measures, and the new driver moved them by 5 uV (1.073818 V to 1.073813 V for RWL). In scratch runs of the CI's SS folder the old levels swept cleanly and the new ones did not, so the bench had been on a knife edge.

At FF, HDR_OFF now falls in a fraction of the time the buf_1 took, and the header's turn-on is sharper. The read block's trapezoidal integration rang on the supply node there, as the whole-macro benches once did (macro-gear-timestep.md).

## Fix

The column block raises WWL15 with WBL low for its read-current sweep, so A2 holds Q at 0 and the latch cannot reach its metastable point. In scratch runs of the SS folder both sets of levels then gave the same current as the clean sweep, to five digits. The read block damps its trapezoidal steps slightly (xmu 0.49), and a scratch run of the FF folder then ran through in 46 s of analysis time, against 59 s with Gear integration.
