#!/usr/bin/env python3
"""Types out the row-slice decks of Smiora: control, decoder with boost, row 0 of the array."""

import argparse
from pathlib import Path

PERIOD = 10e-9
FIRST_EDGE = 3e-9
EDGE = 100e-12
BITS = 16
WORDS = 16
SOURCE_OHMS = 100
READ_AFTER = 6e-9       # each word is read back from the cells this long after its edge

# Loads from the drawn array's extraction (doc/layout.md). The slice's row 0 is schematic
# cells, so its lines get the array's wiring: WWL 14.5 fF, RWL 12.5 fF and VDDCELL 17 fF, of
# which 7 fF couples to the cells' Q and QB and is tied to ground here. Each WBL runs past
# 15 more rows (14.3 fF of wire and 6 fF of A2 drains), and every other row's wordline
# carries its wire and 16 A2 gates.
ROW_WIRE_FF = {"wwl0": 14.5, "rwl0": 12.5, "vddcell0": 17}
WBL_FF = 20
WORDLINE_FF = 28

# The write transient's words, one for each edge, from row 0 holding START_WORD. Most of the
# row flips to 0 and back to 1 while column 0 goes the opposite way each time, then column 0
# is written 1 with the rest of the row holding 1.
START_WORD = 0xFFFE
WORDS_WRITTEN = [0x0001, 0xFFFE, 0xFFFF]

# The stress deck writes the word that kicks the boosted rail highest: 15 cells from 0 to 1
# (their A2 gates carry the least charge), while column 0 drives its A2 the other way.
STRESS_START = 0x0001
STRESS_WORDS = [0xFFFE]
STRESS_STOP = 8e-9      # after the edge: the restore is over well before

# The wake-up deck holds the row asleep from reset with VDDP at 0 V. SLEEP falls through a
# kit flip-flop after edge WAKE_EDGE, the falling edge after it releases the header, and the
# next rising edge, where ISO falls, accepts the write of WAKE_WORD over WAKE_START.
WAKE_EDGE = 2
WAKE_START = 0x0001
WAKE_WORD = 0xFFFE
ISO_COLUMNS_FF = 32     # Q clamps, latch resets and precharge gates of 16 columns on ISO


def edge(index):
    return FIRST_EDGE + index * PERIOD


def ns(value):
    return f"{value * 1e9:.4f}n"


def level_pwl(levels):
    """One level per edge, each changed 1 ns after the edge before."""
    points, last = [(0.0, levels[0])], levels[0]
    for index, level in enumerate(levels[1:], start=1):
        if level != last:
            start = edge(index - 1) + 1e-9
            points += [(start, last), (start + EDGE, level)]
            last = level
    return "pwl(" + " ".join(f"{ns(time)} {'{vdd}' if level else '0'}" for time, level in points) + ")"


def driven(name, source):
    return [f"v{name} {name}_source 0 {source}", f"r{name} {name}_source {name}_in {SOURCE_OHMS}",
            f"xbuf_{name} {name} {name}_in vdrive 0 sg13g2_buf_2"]


def stress_devices():
    """(name, drain, gate, source, bulk) of every device that a boosted node reaches."""
    boost, rail, enable = "xrowdec.xboost.", "xrowdec.vbst", "wren"
    devices = [
        ("boost.mk1p", boost + "kb", enable, "vddp", "vddp"),
        ("boost.mk1n", boost + "kb", enable, "0", "0"),
        ("boost.mk2p", boost + "bot", boost + "kb", "vddp", "vddp"),
        ("boost.mk2n", boost + "bot", boost + "kb", "0", "0"),
        ("boost.mgp", boost + "g", boost + "kb", rail, rail),
        ("boost.mgn", boost + "g", boost + "kb", "0", "0"),
        ("boost.mpre", rail, boost + "g", "vddp", rail),
    ]
    # Row 0 is selected; row 1 stands for every unselected driver, whose gate rides on the rail.
    for row, first in ((0, "xrowdec.p0_0"), (1, "xrowdec.p0_1")):
        driver, second = f"xrowdec.xwwl{row}.", "xrowdec.p1_0"
        devices += [
            (f"wwl{row}.mpa", driver + "nb", first, rail, rail),
            (f"wwl{row}.mpb", driver + "nb", second, rail, rail),
            (f"wwl{row}.mpc", driver + "nb", enable, rail, rail),
            (f"wwl{row}.mna", driver + "nb", enable, driver + "s1", "0"),
            (f"wwl{row}.mnb", driver + "s1", second, driver + "s2", "0"),
            (f"wwl{row}.mnc", driver + "s2", first, "0", "0"),
            (f"wwl{row}.mpd", f"wwl{row}", driver + "nb", rail, rail),
            (f"wwl{row}.mnd", f"wwl{row}", driver + "nb", "0", "0"),
            (f"wwl{row}.clamp", f"wwl{row}", "iso", "0", "0"),
        ]
    for column in (0, 1):
        devices.append((f"a2.{column}", f"wbl{column}", "wwl0", f"xcell{column}.q", "0"))
    return devices


def well_pairs():
    """(p+ node, its n-well) wherever a p+ region may rise above its well."""
    boost, rail = "xrowdec.xboost.", "xrowdec.vbst"
    return [
        ("xcell0.q", "vddcell0"), ("xcell0.qb", "vddcell0"), ("xcell1.q", "vddcell0"), ("xcell1.qb", "vddcell0"),
        ("xcell0.n", "vddp"), ("vddp", rail), (boost + "g", rail), ("wwl0", rail), ("xrowdec.xwwl0.nb", rail),
        ("wwl1", rail), ("vddcell0", "vdd"),
    ]


def slice_netlist(words, start, wake=False):
    """The row slice, written with words[k] at edge k, row 0 holding start from power-up.

    With wake, the sequencer drives the header, ISO and READY, the macro is held asleep from
    reset with VDDP discharged, and SLEEP falls through a kit flip-flop after edge 1."""
    lines = [".include smiora_cells.inc", "", ".option reltol=1e-3 method=trap", ""]
    # The cells come first, so that a mismatch sample draws the same devices for column 0
    # here as for the cell under test of the wm deck.
    lines.append("* row 0, RBL held at VDDP as after precharge")
    lines += [f"xcell{bit} wwl0 rwl0 wbl{bit} vddp vddcell0 vddp vssl 0 sm_bitcell" for bit in range(BITS)]
    lines.append("")
    lines += [
        "* supplies: VDD through 1 ohm, VDDP through the header, the bench drivers apart",
        "vsup vdd_source 0 {vdd}",
        "rsup vdd_source vdd 1",
        "vdrive vdrive 0 {vdd}",
    ]
    if wake:
        lines += [
            "vseq vddc 0 {vdd}",
            "xheader hdr_off vddp vdd 0 sm_header",
            "xretention hdr_off vssl vdd 0 sm_retention",
            "",
            "* sequencer on VDDC, and ISO rebuffered on VDD as in the macro; ISO also carries the",
            "* clamps and gates of the 16 sense stages and precharge columns that the slice leaves out",
            "xseq clk rst_n sleep ready asleep iso0 hdr_off vddc 0 sm_seq",
            "xisobuf iso0 iso vdd 0 sm_isodrv",
            "xcw_iso iso 0 cparasitic c=60f",
            f"xcw_iso_columns iso 0 cparasitic c={ISO_COLUMNS_FF}f",
        ]
    else:
        lines += ["vhdr hdr_off 0 0", "xheader hdr_off vddp vdd 0 sm_header", "xretention hdr_off vssl vdd 0 sm_retention"]
    lines += [
        "",
        "* clock: a pulse source through 100 ohm into a kit buffer",
        f"vclk clk_source 0 pulse(0 {{vdd}} {ns(FIRST_EDGE - EDGE / 2)} {ns(EDGE)} {ns(EDGE)} {ns(PERIOD / 2 - EDGE)} {ns(PERIOD)})",
        f"rclk clk_source clk_in {SOURCE_OHMS}",
        "xclkbuf clk clk_in vdrive 0 sg13g2_buf_8",
        "",
        "* inputs: write row 0, request always present",
    ]
    lines += driven("hi", "{vdd}") + driven("lo", "0")
    if wake:
        sleep = [1] * WAKE_EDGE + [0] * (len(words) - WAKE_EDGE)
        lines += driven("sleep_d", level_pwl(sleep)) + ["xff_sleep sleep clk sleep_d vdrive vdrive 0 sg13g2_dfrbpq_1"]
        lines += driven("rst_n", level_pwl([0] + [1] * (len(words) - 1)))
        ready = "ready"
    else:
        lines += driven("iso", "0")
        ready = "hi"
    column0 = [word & 1 for word in words]
    rest = [word >> 1 & 1 for word in words]
    assert all(word in (0x0000, 0x0001, 0xFFFE, 0xFFFF) for word in words)
    lines += driven("d0", level_pwl(column0)) + driven("drest", level_pwl(rest))
    lines.append("")

    data = "d0 " + " ".join(["drest"] * (BITS - 1))
    control_iso = "iso0" if wake else "iso"
    latched = " ".join(f"dl{bit}" for bit in range(BITS))
    address = "al0 al0b al1 al1b al2 al2b al3 al3b"
    wordlines = lambda stem: " ".join(f"{stem}{row}" for row in range(WORDS))
    lines += [
        "* control and decoder",
        f"xctrl clk hi hi lo lo lo lo {data} {ready} {control_iso} {address} {latched} rden wren waen pcreq len vddp 0 sm_ctrl",
        f"xrowdec {address} rden wren waen iso {wordlines('rwl')} {wordlines('wwl')} {wordlines('was')} vddp 0 sm_rowdec",
        "",
        "* row assists; row 0 carries the cells",
    ]
    lines += [f"xassist{row} was{row} vddcell{row} vdd vssl 0 sm_rowassist" for row in range(WORDS)]
    lines.append("")
    lines.append("* write drivers, with the 15 other cells of each column as WBL load")
    for bit in range(BITS):
        lines += [f"xwdrv{bit} dl{bit} hdr_off wbl{bit} vddp vssl 0 sm_wdrv",
                  f"xcw_wbl{bit} wbl{bit} 0 cparasitic c={WBL_FF}f"]
    lines.append("")
    lines.append("* wiring of row 0")
    lines += [f"xcw_{net} {net} 0 cparasitic c={load}f" for net, load in ROW_WIRE_FF.items()]
    lines.append("")
    lines.append("* wordline loads of the rows without cells")
    for row in range(1, WORDS):
        lines += [f"xcw_wwl{row} wwl{row} 0 cparasitic c={WORDLINE_FF}f",
                  f"xcw_rwl{row} rwl{row} 0 cparasitic c={WORDLINE_FF}f"]
    lines.append("")

    supply = "VDDP discharged" if wake else "VDDP up"
    lines.append(f"* power-up state: row 0 holding {start:#06x}, {supply}")
    for bit in range(BITS):
        high, low = ("q", "qb") if start >> bit & 1 else ("qb", "q")
        lines.append(f".ic v(xcell{bit}.{high})={{vdd}} v(xcell{bit}.{low})=0")
    lines.append(".ic v(vddp)=0" if wake else ".ic v(vddp)={vdd}")
    lines.append("")
    return lines


def running_min(name, value):
    return f"let {name} = {name} + ({value} - {name}) * ({value} lt {name})"


def running_max(name, value):
    return f"let {name} = {name} + ({value} - {name}) * ({value} gt {name})"


def minimum(name, stems):
    return [f"let {name} = {stems[0]}"] + [running_min(name, stem) for stem in stems[1:]]


def write_figures(writes, start, stop):
    """Measurements of the writes (edge, word) of a slice deck that stops at stop."""
    lines = [
        "let vdd0 = v(vdd)[0]",
        "let half = vdd0 / 2",
        "let low = vdd0 / 10",
        "let top = 0.9 * vdd0",
    ]
    lines += [f"let dq{bit} = v(xcell{bit}.q) - v(xcell{bit}.qb)" for bit in range(BITS)]

    # WWL falls where it drops through 0.9 VDD, and the restore is done where VDDCELL is back
    # at 0.9 VDD after its droop.
    lines.append("* wordline and restore timing of each write")
    for index, _ in writes:
        rise, fall, next_rise = edge(index), edge(index) + PERIOD / 2, edge(index + 1)
        end = ns(min(next_rise, stop))
        window = f"from={ns(rise)} to={end}"
        lines += [
            f"meas tran wwl_rise{index} when v(wwl0)=$&half rise=1 {window}",
            f"meas tran wwl_end{index} when v(wwl0)=$&top fall=1 {window}",
            f"meas tran wwl_half{index} when v(wwl0)=$&half fall=1 {window}",
            f"meas tran wwl_down{index} when v(wwl0)=$&low fall=1 {window}",
            f"let lead{index} = ({fall:.4e} - wwl_down{index}) * 1e9",
            f"meas tran droop{index} min v(vddcell0) {window}",
            f"meas tran droop_start{index} when v(vddcell0)=$&top fall=1 {window}",
            f"meas tran restore_end{index} when v(vddcell0)=$&top rise=1 from=$&droop_start{index} to={end}",
            f"let restore_lead{index} = (wwl_end{index} - restore_end{index}) * 1e9",
            f"let restore_spare{index} = ({next_rise:.4e} - restore_end{index}) * 1e9",
        ]
    for name, stem in (("wwl_lead_ns", "lead"), ("restore_lead_ns", "restore_lead"),
                       ("restore_spare_ns", "restore_spare")):
        lines += minimum(name, [f"{stem}{index}" for index, _ in writes])
    first = writes[0][0]
    lines += [
        f"let wwl_rise_ns = (wwl_rise{first} - {edge(first):.4e}) * 1e9",
        f"let wwl_fall_ns = (wwl_half{first} - {edge(first):.4e}) * 1e9",
        "meas tran wwl_peak max v(wwl0)",
        "print wwl_lead_ns restore_lead_ns restore_spare_ns wwl_rise_ns wwl_fall_ns wwl_peak",
        "",
    ]

    # Every cell's margin on its written side as WWL starts to fall, over VDD, with its smallest
    # over the writes; and the flip time of every cell that changes, against WWL's fall.
    lines.append("* each cell on its written side at WWL's fall, and the flip of each cell that changes")
    lines += ["let dq_min_ratio = 1", "let flip1_margin_ns = 10", "let flip0_margin_ns = 10"]
    held = start
    for count, (index, value) in enumerate(writes):
        for bit in range(BITS):
            written = value >> bit & 1
            sign = "" if written else "-"
            lines += [f"meas tran side{index}_{bit} find dq{bit} at=$&wwl_end{index}",
                      f"let margin{index}_{bit} = {sign}side{index}_{bit} / vdd0"]
            if count == 0:
                lines.append(f"let cell{bit} = margin{index}_{bit}")
            else:
                lines.append(running_min(f"cell{bit}", f"margin{index}_{bit}"))
            if written != held >> bit & 1:
                edge_name = "rise" if written else "fall"
                spare = f"flip{written}_margin_ns"
                window = f"from={ns(edge(index))} to={ns(min(edge(index + 1), stop))}"
                lines += [f"meas tran flip{index}_{bit} when dq{bit}=0 {edge_name}=1 {window}",
                          f"let spare{index}_{bit} = (wwl_half{index} - flip{index}_{bit}) * 1e9",
                          running_min(spare, f"spare{index}_{bit}")]
        held = value
    lines += [running_min("dq_min_ratio", f"cell{bit}") for bit in range(BITS)]
    cells = " + ".join(f"cell{bit}" for bit in range(BITS))
    squares = " + ".join(f"(cell{bit} - dq_cell_mean_ratio) * (cell{bit} - dq_cell_mean_ratio)" for bit in range(BITS))
    lines += [f"let dq_cell_mean_ratio = ({cells}) / {BITS}",
              f"let dq_cell_var_ratio = ({squares}) / {BITS}",
              "print dq_min_ratio dq_cell_mean_ratio dq_cell_var_ratio flip1_margin_ns flip0_margin_ns", ""]

    lines.append("* storage nodes below ground and above the row's n-well")
    lines += ["let cell_below_ground_v = -1", "let cell_above_well_v = -1"]
    for bit in range(BITS):
        for side in ("q", "qb"):
            node = f"v(xcell{bit}.{side})"
            lines += [f"let below = -vecmin({node})", running_max("cell_below_ground_v", "below"),
                      f"let above = vecmax({node} - v(vddcell0))", running_max("cell_above_well_v", "above")]
    lines += ["print cell_below_ground_v cell_above_well_v", ""]

    lines += ["* every word read back from the cells", "let bits_correct = 0"]
    for index, value in writes:
        for bit in range(BITS):
            compare = "gt" if value >> bit & 1 else "lt"
            lines += [f"meas tran q{index}_{bit} find v(xcell{bit}.q) at={ns(edge(index) + READ_AFTER)}",
                      f"let bits_correct = bits_correct + (q{index}_{bit} {compare} half)"]
    lines += ["print bits_correct"]
    return lines


def cell_nodes():
    return {f"xcell{bit}.{side}" for bit in range(BITS) for side in ("q", "qb")}


def transient_deck():
    """Three words written to the row: every cell's side at WWL's fall, flip times and the restore."""
    title = ("Smiora row slice: three writes of row 0 through the control, the boosted decoder and the row assist "
             "(generated by scripts/gen_slice.py)")
    nodes = {"clk", "vdd", "wwl0", "vddcell0"} | cell_nodes()
    stop = edge(len(WORDS_WRITTEN) - 1) + READ_AFTER + 0.5e-9
    lines = [title, ""] + slice_netlist(WORDS_WRITTEN, START_WORD) + [
        ".control",
        "save " + " ".join(f"v({node})" for node in sorted(nodes)),
        f"tran 0.1n {ns(stop)}",
    ]
    lines += write_figures(list(enumerate(WORDS_WRITTEN)), START_WORD, stop)
    lines += ["let droop_write0_v = droop0", "let droop_write1_v = droop1", "print droop_write0_v droop_write1_v",
              "rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


def wake_deck():
    """The first write after wake-up from a discharged VDDP, at the edge where ISO falls."""
    title = ("Smiora row slice wake-up write: release from power-down with VDDP discharged and a write at the "
             "first accepting edge (generated by scripts/gen_slice.py)")
    words = [WAKE_WORD] * (WAKE_EDGE + 2)
    nodes = {"clk", "vdd", "wwl0", "vddcell0", "vddp", "iso"} | cell_nodes()
    stop = edge(WAKE_EDGE + 1) + READ_AFTER + 0.5e-9
    lines = [title, ""] + slice_netlist(words, WAKE_START, wake=True) + [
        ".control",
        "save " + " ".join(f"v({node})" for node in sorted(nodes)),
        f"tran 0.1n {ns(stop)}",
    ]
    lines += write_figures([(WAKE_EDGE + 1, WAKE_WORD)], WAKE_START, stop)
    lines += [
        f"meas tran iso_fall when v(iso)=$&half fall=1 from={ns(edge(WAKE_EDGE))}",
        f"let iso_fall_ns = (iso_fall - {edge(WAKE_EDGE + 1):.4e}) * 1e9",
        "meas tran vddp_at_iso find v(vddp) at=$&iso_fall",
        "let vddp_iso_ratio = vddp_at_iso / vdd0",
        "print iso_fall_ns vddp_iso_ratio",
        "rusage all", ".endc", "", ".end", "",
    ]
    return "\n".join(lines)


def stress_deck():
    """One write: the highest gate voltage of every boosted device and the largest well forward bias."""
    title = ("Smiora row slice stress: one write of row 0, voltages across the boosted devices and the wells "
             "(generated by scripts/gen_slice.py)")
    devices, pairs = stress_devices(), well_pairs()
    nodes = {"wwl0", "vddp", "xrowdec.vbst"}
    nodes |= {node for device in devices for node in device[1:] if node != "0"}
    nodes |= {node for pair in pairs for node in pair}
    lines = [title, ""] + slice_netlist(STRESS_WORDS, STRESS_START) + [
        ".control",
        "save " + " ".join(f"v({node})" for node in sorted(nodes)),
        f"tran 0.1n {ns(edge(0) + STRESS_STOP)}",
        "meas tran wwl_peak max v(wwl0)",
        "meas tran vbst_peak max v(xrowdec.vbst)",
        f"meas tran vddp_write min v(vddp) from={ns(edge(0))}",
        "print wwl_peak vbst_peak vddp_write",
        "",
        "* highest gate voltage to any other terminal of a device that a boosted node reaches",
        "let gate_stress_v = 0",
    ]
    for _, drain, gate, source, bulk in devices:
        for terminal in (source, drain, bulk):
            if terminal != gate:
                other = "0" if terminal == "0" else f"v({terminal})"
                lines.append(f"let stress = vecmax(abs(v({gate}) - {other}))")
                lines.append(running_max("gate_stress_v", "stress"))
    lines.append("* largest forward bias of a p+ region over its n-well")
    lines.append("let well_forward_v = -1")
    for plus, well in pairs:
        lines.append(f"let bias = vecmax(v({plus}) - v({well}))")
        lines.append(running_max("well_forward_v", "bias"))
    lines += ["print gate_stress_v well_forward_v", "rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


DECKS = {"wslice": transient_deck, "wstress": stress_deck, "wwake": wake_deck}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="where the decks go")
    parser.add_argument("names", nargs="*", help="decks to write (default: all)")
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.names or DECKS:
        (arguments.folder / f"{name}.sp").write_text(DECKS[name]())


if __name__ == "__main__":
    main()
