# HDR_OFF was timed against a twentieth of its load

This failure is fixed.

## What failed

The sequencer's flow met its slack rows with HDR_OFF loaded by 5 fF, the figure of its constraint file. The macro hangs 98.6 to 109.4 fF on that net over the five corners (`make seqload`, doc/records.md). With the real load in the constraint file, the flow left the slow corner's setup slack at -0.149 ns (`signoff sim signoff/smiora.toml seqflow` at commit 7e9d48e). The worst path runs from the falling-edge flop fall_wake through the HDR_OFF gate to the port, which must settle within 1 ns of its edge. HDR_OFF was a buf_1 fed from ASLEEP's net. The macro still woke and worked, so no row of the macro failed.

## Cause

The 5 fF described the header's own driver. The retention block, the sleep and hold switches of the 16 write drivers and the net's wire were added to HDR_OFF later, and the constraint file was not updated, so neither the flow nor its timing report ever saw them. ISO had the same gap on a smaller scale (10 fF stated, 16.6 to 19.1 fF measured).

## Fix

The constraint file gives HDR_OFF 110 fF and ISO 20 fF, the largest measured loads rounded up. HDR_OFF now has a gate and a driver of its own: a nor2_2 right behind the two state flops and a buf_8 into the load, written as kit cells (rtl/sm_seq_header_drive_sg13g2.v) in place of the RTL's sm_seq_header_drive. ASLEEP keeps its own gates.

The flow's own repair was not enough. Given the real load, it inserted a buf_8 behind a buf_1 and a chain of 17 buffers on ASLEEP, and still missed by 0.149 ns. The flow therefore starts from our synthesised netlist, leaves the output ports unbuffered and marks their drivers and the HDR_OFF gate dont_touch, and scripts/seqflow.py fails when a routed output's driver differs from the netlist that smiora simulates. The flow's seqflow bench then gave 0.073 ns of setup slack at the slow corner and 0.120 ns of hold slack at the fast corner.

The faster HDR_OFF edge also gave back the lead of the first write after wake-up at SS 1.08 V -20 C, from 1.008 ns to 1.115 ns before the falling edge (`signoff sim signoff/smiora.toml wwake --corner ss`).
