# Real-number model

rtl/smiora_model.sv is a SystemVerilog model of the whole macro with the ports of the transistor macro. It contains the sequencer's own RTL, so READY, ASLEEP and the power-down handshake are exactly those of sm_seq. A write stores D at the rising edge that accepts it, and the words survive power-down because the cells' latches stay on VDD, between VDDCELL and their own ground VSSL, which rises to the retention level. A read moves each Q bit that changes after the delay of the stages that move it, Q is held low while ISO is high, and a read that ISO overtakes never reaches Q.

## Read timing

A read of 0 discharges the RBL, so its bit falls after

    t_so  = t_decode + C_RBL (VDD - V_trip) / (I_cell - I_keeper) + t_sense
    t_q0  = max(t_so, t_len) + t_q_fall

and a read of 1 leaves the RBL high, so its bit rises once the Q latch opens:

    t_q1  = t_len + t_q_rise

| Parameter | Stage |
|---|---|
| t_decode_ns | CLK at 50 % to RWL at 90 % of its level: clock buffer, read enable, row decoder and wordline driver with the row's load |
| t_decode_wake_ns | The same at R1, where the read enable waits for ISO to fall |
| c_rbl_ff | RBL capacitance from VDD down to the trip: the extracted column, its precharge and keeper, and the sense input |
| i_cell_ua | Read current of the accessed cell over the same swing, with RWL at its own level |
| i_keeper_ua | Keeper current over the same swing, with SO low |
| v_trip_v | Input of the skewed inverter where SO crosses VDD/2, with VDDP at its level |
| t_sense_ns | RBL at the trip to SO at 50 % |
| t_len_ns | CLK to the latch enable LEN at 50 % |
| t_q_fall_ns, t_q_rise_ns | The later of SO and LEN (a 0), or LEN (a 1), to Q at 50 %, with Q loaded by 10 fF and a register's D and clock inputs |

The macro's access time tca is the later of t_q0 and t_q1 over the bits that change, and the access bench reads 0x0000 after 0xFFFF, so tca is t_q0. The clamp at ISO uses t_q_fall. VDDP's ramp after wake-up is not modelled. The wake_vddp_at_iso row holds VDDP at 0.95 VDD or more when ISO falls, and the first read after wake-up is timed with t_decode_wake.

## Fit

The model bench (`python3 -m smiora.model`, bench model in signoff/smiora.toml) fits every parameter at each corner from two short block simulations, and never from a table. Both simulate a cut of the extracted array that holds row 15 and column 15 (31 cells with their wiring and coupling capacitance, and column 15's precharge and keeper), cut from the netlist that signoff extracts for that run.

- model_read.sp is the read path. It contains the sequencer, the header, the control, the row decoder, the row assists, the write drivers, the cut, all 16 sense stages and the Q loads of the access bench. It wakes from a discharged VDDP, reads row 15 at R1, row 14 (a 1 on column 15) and row 15 (a 0). It gives the delays and the levels of RWL and VDDP while the RBL falls.
- model_column.sp is the column. DC sweeps of the RBL give the read current (RWL at its measured level, keeper off) and the keeper current (RWL low, SO low), a sweep of a sense stage's input gives the trip, and a 1 ns ramp of the RBL gives the charge drawn from VDD down to the trip.

The model then runs in Icarus on the access bench's sequence (tb/model_access_tb.sv). The transistor figure is the read block's own clock-to-Q on its read of 0, taken as the access bench takes tca (one crossing of Q between CLK's rise and fall). It used to be the access bench's deck, run again on the whole macro at every corner. At ss the two agree within 0.8 %: 2.2131 ns on the read block (`signoff sim signoff/smiora.toml model --corner ss`) against 2.2309 ns from the access bench's deck on the whole macro at SS 1.08 V -20 C (plain ngspice, the same loads on Q). The whole-macro run was two thirds of the model bench's cost, so it was dropped (doc/ci-time.md). Both the read block and the access bench start their transient from their initial states without an operating point (uic); on the read block that moved tca by less than 0.1 ps at ss. The bench prints access_error_pct, every parameter, the model's tca_model_ns and the transistors' tca_ns. It also prints t_rbl_read_ns, the read block's own discharge from RWL at 90 % to the trip, beside t_rbl_model_ns, the model's equation for it.

## Results

From the CI run of commit bf6d1be (README), one run for each corner. The transistors' tca is the read block's own, no longer the whole macro's.

| Corner | t_decode (ns) | C_RBL (fF) | I_cell (uA) | I_keeper (uA) | V_trip (V) | RBL, model / block (ns) | tca, model (ns) | tca, transistors (ns) | Error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.562 | 24.01 | 45.6 | 3.14 | 0.640 | 0.316 / 0.342 | 1.247 | 1.273 | 2.0 % |
| ss | 0.889 | 24.03 | 24.4 | 2.59 | 0.528 | 0.607 / 0.685 | 2.136 | 2.213 | 3.5 % |
| ff | 0.409 | 24.05 | 65.9 | 3.04 | 0.789 | 0.203 / 0.215 | 0.874 | 0.886 | 1.3 % |
| fs | 0.743 | 24.06 | 33.7 | 1.89 | 0.546 | 0.404 / 0.418 | 1.605 | 1.618 | 0.8 % |
| sf | 0.719 | 24.04 | 28.0 | 2.99 | 0.585 | 0.477 / 0.520 | 1.707 | 1.750 | 2.5 % |

The model is fast at every corner, mostly in the RBL stage. The equation takes the full read current from the moment RWL is at 90 %, while the stack is still turning on. A run took 58 to 82 CPU-seconds of block simulation in the CI run, the read block included; the whole-macro reference that it replaced had taken 133 to 169 CPU-seconds on commit 243c9a6.

The read bitline budget of the plan is held at SS 1.08 V -20 C by two project rows on the column block's figures: C_RBL at most 25 fF (24.0 fF) and I_cell at least 19 uA (24.4 uA). The keeper is 10.6 % of the read current there, a little over the plan's target of a tenth, and no row holds it.

## Planted fault

tests/faults/sense_pmos_wide.patch draws the sense inverter's PMOS 10 um wide instead of 1.0 um. On a clone of commit 243c9a6 with the patch and `make netlists`, the model bench at ss gave C_RBL 32.4 fF, which fails the rbl_capacitance row, and the model's tca moved from 2.133 to 2.274 ns (the transistors' from 2.215 to 2.402 ns). The fault is a [[fault]] entry, and the CI runs of commits cb6d543, 4802933 and bf6d1be caught it the same way.

## Long record

`make model-record` runs the model through 10,000 random reads and writes with power-downs between them (doc/model-record.md).
