# Array core layout

The array core sm_array is drawn by a Magic script, scripts/draw_array.tcl, which `make layout` (part of `make all`) runs in batch mode with the kit's tech file. It paints four small cells by hand and tiles them into sm_array, which Magic writes as build/layout/sm_array.gds. There is no router and no generator library, every rectangle is in the script.

| Cell | Size (um) | Contents |
|---|---|---|
| sm_bitcell | 2.64 x 4.60 | The 9T cell, nine transistors at the schematic's sizes |
| sm_tap | 1.40 x 4.60 | VDDCELL well tie of one row, VDDP and VSS straps on Metal3, VSSL strap on Metal5 |
| sm_precharge | 2.64 x 5.05 | Precharge, keeper and their NOR2 for one column |
| sm_pretap | 1.40 x 5.05 | Precharge-row part of a tap column |

sm_array holds 16 rows of 16 bit cells, tap columns at both ends and between columns 7 and 8, and the precharge row below row 0. It measures 46.44 um by 79.06 um (3672 um2), the half well above the last row included. Odd rows are flipped, so each pair of rows shares its VDDP rail and E1 well, and neighbouring pairs share the latch rail (VSSL) and the WBL contacts of A2.

![Lower left corner: precharge row, tap column and two rows of two cells](plots/sm_array_corner.png)

The picture is made by doc/plots/plot_array.py (`make layout-plot`), here from the layout of commit d590216. The yellow strap on the tap column is VSSL on Metal5.

## Bit cell

The cell is built from four bands along the row. The rows of the table are in the order of an even row, from its bottom edge.

| Band | y (um) | Contents |
|---|---|---|
| A | 0 to 0.80 | VDDP n-well, shared with the flipped row below: E1, a well tie, the VDDP rail on Metal1 along the row edge |
| B | 0.80 to 2.60 | Read stack E4, E3 and E2 in one Activ strip, a substrate tie under the VSS rail on Metal1, the RWL contact |
| C | 2.60 to 3.52 | The row's VDDCELL n-well with L1 and L2 |
| D | 3.52 to 4.60 | Latch NMOS A2, D1 and D2, the WBL contact shared with the flipped row, the latch rail (VSSL) on Metal2 along the row edge |

The cell has two grounds. The read stack's E4 and the substrate ties of band B are on VSS, while the sources of the latch NMOS D1 and D2 are on VSSL, which power-down lets rise to a retention level of about 0.2 V. The bulk of D1 and D2 is the substrate, so it stays on VSS. E1 and its well are on VDDP, the periphery rail, together with the precharge row.

The row pitch is set by the wells. The VDDP well of E1 and the VDDCELL well of L1 and L2 are on different supplies, so they must be 1.8 um apart (NW.b1). Band B is exactly that wide, and the VDDCELL wells of two neighbouring rows are 2.16 um apart across band D. Band C is the narrowest well that holds the 0.3 um L2 with 0.31 um of well around it.

In band D the gate of A2 runs along the row, so its 0.8 um channel takes width rather than height. The Q side lies below the gate and holds the Q contact, which D1 shares as its drain. The WBL side lies above the gate and runs on over the row edge into the flipped row, so the two A2 of a row pair share one WBL Activ and one contact, placed on the row edge 0.22 um from either gate. From the VDDCELL well up, the band holds 0.31 um of space to the N+ Activ, 0.34 um of Q side (contact and its spaces), the 0.13 um gate and 0.30 um of the shared WBL side, 1.08 um in all. Along the row, the gate of A2 takes 1.18 um with its end caps, and D1, the VSSL contact, D2 and the QB contact fill the rest of the 2.64 um. WWL reaches the gate through a poly line that turns down at the cell's left edge to its contact under the Metal2 WWL line.

The pitch grew from 4.50 um to 4.60 um when A2 went from 0.4 um to 0.5 um with its channel across band D. At 0.8 um that drawing would have needed 4.90 um, because no other band has room to give. Band A is held by the 0.18 um Metal1 space between the VDDP rail and the pad of E1's drain contact, band B by NW.b1 and band C by L2. With its gate along the row but an Activ of its own, A2 would still have needed 4.635 um, to keep its Q side 0.21 um from that of the flipped row (Act.b). Sharing the WBL side keeps the 4.60 um pitch. The shared contact takes the row edge on Metal1, so the latch rail moved to Metal2. The source contact of D1 and D2 reaches it through a via on the row edge, which the flipped row shares.

The QB gate runs as one poly line from E4 through L1 and then steps right above the PMOS strip to D1, and the Q gate runs from L2 to D2. The RWL poly runs from E1 up through E3, with a bridge under the read strip to E2. Q reaches its gate line through a Metal1 track between the PMOS and NMOS strips, and QB reaches its own below the PMOS strip, so the two wires never cross.

| Layer | Runs | Nets |
|---|---|---|
| Metal1 | along rows | VDDP, the VSS rail of band B, local wiring |
| Metal2 | along rows | WWL, RWL, the latch rail VSSL |
| Metal3 | along columns | WBL, RBL, the VDDP and VSS straps of the tap columns |
| Metal4 | along rows | VDDCELL |
| Metal5 | along columns | The VSSL straps of the tap columns |

VDDCELL sits on Metal4 because on Metal2, 0.23 um from WWL along the whole row, it gave each WWL 10 fF of coupling to the collapsing supply (doc/failures/layout-wwl-vddcell-coupling.md). WBL is on the middle of its column's free Metal3 track, 0.81 um from the next RBL.

## Tap column

A tap column holds three Metal3 tracks, each 0.21 um from the next: the VDDP strap (x 0.15 to 0.36 um), a middle track (0.57 to 0.77 um) and the VSS strap (0.98 to 1.19 um). The VDDP strap reaches the VDDP rail of band A and the VSS strap the VSS rail of band B, each through a via stack 0.25 um off the row boundary, so the flipped neighbour's vias keep their space. In band C the middle track carries the VDDCELL well tie up to Metal4.

The latch rails have no Metal3 track of their own. They are joined by a 0.30 um VSSL strap on Metal5 over the middle track. Each latch rail climbs to it through stacked via2, via3 and via4 in the middle track of band D, 0.25 um off the row boundary. A fourth Metal3 strap would have widened the tap column by 0.42 um (a strap and its space), because the VDDCELL landing takes the middle track in band C. The Metal4 pad of the stack is 0.72 um from the VDDCELL line, the only other Metal4 in the array. The tap column stays 1.40 um wide and the array keeps its size.

## Ties

Every bit cell has a substrate tie in band B and a VDDP well tie in band A. The VDDCELL well of a row is tied in each tap column, so no PMOS lies more than four columns (11.5 um) from its tie. The precharge PMOS share row 0's VDDP well and its ties, and the precharge row has a substrate tie along its bottom edge under the VSS rail.

The latch NMOS in band D are at most 2.6 um from the ties of band B, across the VDDCELL well. The kit's KLayout deck and our own script measure LU.b as a straight distance and pass. Magic's LU.b check grows each tie through p-well only, and flags band D because the VDDCELL wells of two rows close it off; see doc/failures/layout-latch-strip-ties.md.

## Ports

Every port is labelled in sm_array on a 0.2 um square of its own metal, in the order of the .subckt line in spice/sm_array.spice.

| Port | Layer | Labelled at |
|---|---|---|
| WWL0 to WWL15, RWL0 to RWL15 | Metal2 | left edge, on the left tap column |
| VDDCELL0 to VDDCELL15 | Metal4 | left edge, on the left tap column |
| WBL0 to WBL15 | Metal3 | top edge |
| RBL0 to RBL15, SO0 to SO15 | Metal3 | bottom edge, below the precharge row |
| PCREQ, ISO | Metal2 | left edge of the precharge row |
| VDDP, VSS | Metal3 | bottom of the left tap column's straps |
| VSSL | Metal5 | bottom of the left tap column's strap |

The straps of all three tap columns join every VDDP, VSS and VSSL rail, so one label each is enough. VDDP also feeds the precharge row and the E1 wells. The straps run down through the precharge row to the array's bottom edge.

## Extracted wiring

The numbers below are the wiring capacitance of each line in Magic's extraction (parasitics "c", from the netlist of `signoff run signoff/sm_array.toml` at commit 32ebf3b), coupling included. The array's netlist carries no line loads of its own, so this is what the drawn lines add. Device capacitances are not included, because they come with the transistors.

| Line | Wiring (fF) | Largest parts (fF) |
|---|---|---|
| RBL | 13.9 to 14.0 (16.5 beside a tap column) | WBL 5.6 (3.7 of it the next column's), VSS 1.7 to 1.9, RWL 1.8, a VDDP strap 6.8 beside a tap column |
| WBL | 14.3 to 14.4 (15.2 in columns 0 and 8) | RBL 5.6, VSSL 2.0 to 2.3, VSS 0.8 (5.7 beside the VSS strap in columns 0 and 8), WWL 2.0 |
| RWL | 12.4 to 12.8 | VDDP 3.3, VSS 2.8 |
| WWL | 14.5 | VDDCELL 3.3, VSS 2.3, VSSL 2.1, WBL 2.0 |
| VDDCELL | 17.2 to 17.5 | Q and QB of the row 7.1, WWL 3.3 |
| Q, QB | 0.81 to 0.82, 0.99 to 1.06 | VSS, VDDCELL, each other |
| PCREQ, ISO | 21.6, 19.2 | each other 10.6 |
| VSSL | 142 | WWL 34 (2.1 from each), WBL 34, VSS 30 |

Before the latch rails were split from VSS (commit 7a3729d, `signoff extract`), each WWL had 4.4 fF to VSS. That coupling is now 2.3 fF to VSS and 2.1 fF to VSSL, the latch rail on Metal2 (0.91 um from WWL) and the source wiring of D1 and D2. No line gained more than 0.25 fF. VDDCELL gained 0.23 fF where it crosses the Metal5 straps, and RBL up to 0.2 fF beside a tap column. A WWL edge reaches VSSL through 2.1 fF against VSSL's 142 fF of wiring alone, so even an undriven VSSL would follow it by less than 1.5 % of the swing. In an awake macro the retention block's footer holds VSSL at ground.

## Sign-off

signoff/sm_array.toml is the array's own configuration (kind analog). It runs the kit's KLayout deck, netgen LVS against the schematic, capacitance extraction, the read-to-leakage ratio on the extracted array at ff, and our own kit-rule count. The ratio row reads 18440 (at least 100).

```
make all
signoff run signoff/sm_array.toml
signoff extract signoff/sm_array.toml sm_array
```

LVS compares the layout with the committed spice/sm_array.spice and the xschem netlists of sm_bitcell and sm_precharge, and matches 2400 devices and 101 ports uniquely, every size included.

scripts/kitrules.py counts the violations of two kit rules in the GDS: N+ Activ outside an n-well farther than 20 um from every substrate tie (LU.b, where every part of the area counts), and lines closer than the wide-metal space beside Metal1 to Metal5 and TopMetal2 lines. It runs after the ratio deck as that bench's post, because it measures the GDS rather than the netlist, and its total is the row kit_rules (at most 0). Its tests in tests/test_kitrules.py draw a violating layout and a clean twin for every rule and metal class.

The planted fault tests/faults/vss_rail_shifted.patch moves the VSS rail of band B 0.30 um up in a copy of the script, and the kit deck reports it as M1.b.
