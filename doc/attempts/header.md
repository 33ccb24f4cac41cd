# The periphery header in power-down

The header (xschem/sm_header.sch) connects VDDP to VDD while the macro is active and cuts it off in power-down, when HDR_OFF from the sequencer is high. It and its gate driver may take at most 50 nA from VDD in power-down at FF 1.32 V 100 C. At the same time VDDP must reach 0.95 VDD before ISO falls half a cycle after release at SS 1.08 V -20 C, and it must stay within 5 % of VDD under every write wordline. The header is now a thick-oxide PMOS, and its driver is two inverters whose devices that are off in power-down are chosen to leak little.

| Device | Type | W / L | ng | Off in power-down | Why this size |
|---|---|---|---|---|---|
| MP1 | sg13_lv_pmos | 8 um / 0.26 um | 2 | yes | lifts HB through VDD/2 within 0.2 ns of HDR_OFF at SS -20 C, while L 0.26 leaks 0.86 nA/um against 5.4 nA/um at L 0.13 |
| MN1 | sg13_lv_nmos | 1 um / 0.13 um | 1 | no | only sets the fall of HB at entry |
| MP2 | sg13_lv_pmos | 4 um / 0.13 um | 4 | no | brings HG to 0.9 VDD 2.5 ns after HDR_OFF rises at SS -20 C, which only delays the entry |
| MN2 | sg13_hv_nmos | 100 um / 0.45 um | 10 | yes | pulls the header's gate (about 0.77 pC) to 10 % of VDD about 0.8 ns after HDR_OFF at SS -20 C |
| MHDR | sg13_hv_pmos | 500 um / 0.4 um | 50 | yes | reaches 0.95 VDD in time with margin, and has at most two thirds of the 36 um lv header's on-resistance |
| CDEC | cap_cmim | 55 um x 55 um | | | unchanged, about 4.5 pF (5.0 pF at worst-case capacitors) |

The kit's thick-oxide devices are the ones that make the budget. At FF 1.32 V 100 C with the full supply across them they leak 0.029 nA/um (sg13_hv_pmos at L 0.4) and 0.016 nA/um (sg13_hv_nmos at L 0.45), against 5.4 and 6.1 nA/um for the lv devices at L 0.13. Their drive at SS 1.08 V -20 C is low, though: 6.3 uA/um for the PMOS and 22 uA/um for the NMOS. The lv PMOS gains little past L 0.26 (on-current over off-current 74 uA/nA at L 0.26, 80 at L 0.35 and L 0.5, 22 at L 0.13), and a stack of two is no better than one longer device. The lv NMOS leaks more at L 0.26 and 0.5 than at L 0.13 in this kit, so the NMOS that is off in power-down is a thick-oxide one.

In power-down HDR_OFF is high, HB is low and HG is at VDD. The devices that carry the wake-up (MP1, MN2 and MHDR) are exactly the ones that are off then, so their leakage is the header's. MN1 and MP2 are on in power-down and leak only while the macro is active. Every lv device sits between VDD and VSS, so none sees more than 1.32 V from its gate to any terminal.

## Results

| Figure | 36 um lv header | This design | Limit | Source |
|---|---|---|---|---|
| Current from VDD in power-down, header and driver | 232.5 nA | 23.5 nA | at most 50 nA | block deck, FF 1.32 V 100 C |
| HDR_OFF falling to VDDP at 0.95 VDD | 2.65 ns | 3.59 ns | | block deck, SS 1.08 V -20 C |
| wake.vddp_iso_ratio | 0.978 | 0.981 | at least 0.95 | wake bench, ss |
| wake.cycles | 1.273 | 1.267 | at most 2 | wake bench, ss |
| wwake.wwl_lead_ns, -20 C / 100 C | 1.116 / 1.170 | 1.130 / 1.232 | at least 1.0 | wwake bench, ss |
| wwake.dq_min_ratio, -20 C / 100 C | 0.957 / 0.941 | 0.957 / 0.942 | at least 0.3 | wwake bench, ss |
| Lowest VDDP over VDD under WWL in the wake-up write, -20 C / 100 C | 0.983 / 0.980 | 0.989 / 0.988 | | wwake deck, ss |
| Lowest VDDP over VDD under WWL, three writes of the row slice | 0.976 | 0.986 | | wtran deck, FF 1.32 V 100 C |
| pdcur.ipd_na | 961.4 nA | 781.5 nA | at most 1000 nA | pdcur bench, ff |

The new figures of the wake and wwake benches are from `signoff sim signoff/smiora.toml wake --corner ss` and `signoff sim signoff/smiora.toml wwake --corner ss` on commit 2e38289. The 36 um figures of the wake bench are from the same command on commit 7a3729d. Those of the wwake bench come from the deck that signoff composed for that run, with the old header's subcircuit put back, and the lowest VDDP under WWL was read from both decks' waveforms (the wwake bench does not print it). The row slice's writes at FF were read the same way from the deck of `signoff sim signoff/smiora.toml wtran --corner ff --samples 0 --at vdd=1.32 --at temp=100`, with each header. The pdcur figures are from `signoff sim signoff/smiora.toml pdcur --corner ff` on commit 2e38289 and from its composed deck with the old header put back.

| Power-down current, FF 1.32 V 100 C | 36 um lv header | This design | Change |
|---|---|---|---|
| Macro holding all 0s | 955.8 nA | 746.0 nA | -209.8 nA |
| Macro holding all 1s | 961.4 nA | 781.5 nA | -179.9 nA |

The all-0s macro fell by what the block deck predicts (209.0 nA), but the all-1s macro fell by 30 nA less. Where those 30 nA go was not found. VDDP now settles near 2 mV instead of about 28 mV, so a data-dependent path from VDD into the periphery may conduct more with VDDP that low.

The on-resistance is that of the header alone at 50 mV from drain to source with its gate at VSS:

| Corner | 36 um lv | 500 um hv | Ratio |
|---|---|---|---|
| TT 1.2 V 27 C | 56.5 ohm | 30.5 ohm | 0.54 |
| FF 1.32 V -20 C | 38.4 ohm | 20.2 ohm | 0.53 |
| FF 1.32 V 100 C | 43.4 ohm | 23.5 ohm | 0.54 |
| FF 1.08 V 100 C | 54.1 ohm | 32.9 ohm | 0.61 |
| SS 1.08 V -20 C | 73.9 ohm | 49.6 ohm | 0.67 |
| SS 1.08 V 100 C | 81.9 ohm | 47.8 ohm | 0.58 |
| SS 1.32 V -20 C | 54.7 ohm | 28.7 ohm | 0.52 |
| FS 1.2 V 27 C | 61.0 ohm | 33.5 ohm | 0.55 |
| FS 1.08 V 100 C | 74.9 ohm | 43.3 ohm | 0.58 |
| SF 1.2 V 27 C | 50.6 ohm | 27.9 ohm | 0.55 |
| SF 1.08 V -20 C | 55.5 ohm | 34.4 ohm | 0.62 |

A thick-oxide header as strong as the old one at small drain voltage would be 250 um at FF and 312 um at SS -20 C. Its saturation current at VDD is still only about 6.3 uA/um against 120 uA/um for the lv PMOS, so the ramp from 0 V, not the on-resistance, sets the width. The function bench, which holds function.vddp_min_ratio (0.960 at ff with the old header), was not run. In the row slice at FF 1.32 V 100 C the droop under WWL fell from 2.4 % to 1.4 % of VDD, so the whole macro should keep a wider margin too, but the function bench is the check.

## The block deck

Leakage and ramp come from a plain ngspice deck of the header alone with the kit's corner models (cap_bcs at FF, cap_wcs at SS). VDD comes through 1 ohm as in the whole-macro benches. HDR_OFF is driven by a sg13g2_buf_1 on VDDC, the cell that drives it in the sequencer, fed by a sg13g2_buf_2 from a source with a 0.1 ns edge. The periphery is a 1.8 pF capacitor and 130 kohm on VDDP. The capacitor is the charge that the periphery drew through the old header between HDR_OFF falling and ISO falling in the wake bench at SS (1.77 pC over 0.99 V, next to 4.93 pC for the decoupling). The resistor holds VDDP at 28 mV against the old header's leakage, close to the 20 to 31 mV of the settled power-down record. The leakage is the supply current at the operating point with HDR_OFF high, and the ramp is timed from HDR_OFF falling through VDD/2 to VDDP at 0.95 VDD. With the old header the deck gives 2.65 ns where the wake bench gives 2.75 ns, because the periphery's load grows as its gates switch near the top of the ramp.

SS 1.08 V -20 C is the slowest corner for the ramp:

| Corner | 36 um lv | 500 um hv |
|---|---|---|
| TT 1.2 V 25 C | 1.72 ns | 1.83 ns |
| FS 1.08 V 100 C | 2.33 ns | 2.55 ns |
| SF 1.08 V -20 C | 1.80 ns | 2.28 ns |
| SS 1.08 V -20 C | 2.65 ns | 3.59 ns |

These corners take the typical MIM capacitor, as the specification's corners do.

In the wake bench with the old header, HDR_OFF falls 0.70 ns after the falling clock edge at SS -20 C and ISO falls 4.96 ns after HDR_OFF, so a block-deck ramp of about 4 ns still leaves room. The rising clock edge, 0.7 ns before ISO falls, pulls VDDP down by about 25 mV as the control's clock tree switches. VDDP at ISO came out about the same as before although the ramp is about 0.9 ns slower (0.981 against 0.978 in the wake bench, and 0.974 against 0.978 at -20 C and 0.979 against 0.973 at 100 C in the row slice of the wwake bench).

## Attempts

The lv devices of the driver are at L 0.13 unless stated, and MN1 is 1 um in every thick-oxide attempt.

| Attempt | MP1 | MN2 | MHDR | Leakage, FF 100 C | Ramp, SS -20 C |
|---|---|---|---|---|---|
| 0 | 1 um | lv 2 um | lv 36 um at L 0.13 | 232.5 nA | 2.65 ns |
| 1 | 6 um at L 0.26 | hv 60 um | hv 320 um | 16.2 nA | 4.97 ns |
| 2 | 6 um at L 0.26 | hv 120 um | hv 320 um | 17.1 nA | 5.04 ns |
| 3 | 6 um at L 0.26 | hv 60 um | hv 450 um | 19.9 nA | 3.96 ns |
| 4 | 12 um at L 0.26 | hv 150 um | hv 600 um | 30.5 nA | 3.13 ns |
| 5 | 16 um at L 0.26 | hv 200 um | hv 500 um | 31.6 nA | 3.49 ns |
| 6 | 12 um at L 0.26 | hv 100 um | hv 500 um | 26.8 nA | 3.51 ns |
| 7 | 6 um at L 0.26 | hv 100 um | hv 500 um | 21.9 nA | 3.69 ns |
| 8 | 8 um at L 0.26 | hv 100 um | hv 500 um | 23.5 nA | 3.59 ns |

Attempt 0 is the 36 um lv header of commit 7a3729d, and attempt 8 is the design above. All figures are from the block deck. Attempt 1 has about the old header's on-resistance at SS -20 C and less at every other corner, but it is far too slow from 0 V. Attempt 2 widened MN2 alone, and the ramp got slower because MP1 then lifted HB later. Attempts 5, 6 and 8 show that a stronger driver buys almost nothing once HG falls within about 0.8 ns, because the header's own saturation current sets the ramp. So the width went to 500 um, and the driver was trimmed back to where the ramp starts to suffer. The header alone is about 14.5 nA of the 23.5 nA at 500 um, and MP1 about 7 nA.
