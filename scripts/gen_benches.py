#!/usr/bin/env python3
"""Types out the whole-macro benches of Smiora from lists of clock-edge operations."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from gen_netlists import SPLIT_PINS

PERIOD = 10e-9
FIRST_EDGE = 5e-9       # CLK starts low, so edge k rises at FIRST_EDGE + k * PERIOD
INPUT_DELAY = 1e-9      # inputs move 1 ns after an edge, as from the user's flip-flops
EDGE = 100e-12          # source edges ahead of the kit buffers
SOURCE_OHMS = 100
WORDS = 16
BITS = 16
MACRO_OPTIONS = "reltol=1e-3 method=trap"
# Looser truncation and convergence for the long runs whose figures are bits and averages;
# compared with MACRO_OPTIONS at ss in doc/ci-time.md
LONG_RUN_OPTIONS = MACRO_OPTIONS + " trtol=20 abstol=1e-10 vntol=1e-4"
POWER_UP = [(0x6D2B * (row + 3) ^ 0x5A17 * row) & 0xFFFF for row in range(WORDS)]


@dataclass
class Access:
    """What the user presents at one rising edge."""
    en: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    sleep: int = 0


@dataclass
class Bench:
    name: str
    title: str
    edges: list = field(default_factory=list)
    reset_edges: int = 1            # RST_N is low until after this many edges
    tail: float = PERIOD            # simulated time after the last listed edge
    clock_stops: tuple = ()         # (first edge held low, first edge running again)
    data_file: str = ""
    extra: list = field(default_factory=list)
    control: list = field(default_factory=list)
    saves: list = field(default_factory=list)
    preset: dict = field(default_factory=dict)   # row: word held from power-up
    sleep_from_flop: bool = False   # SLEEP through a kit flip-flop on the rising edge
    sleep_delay: float = INPUT_DELAY  # SLEEP moves this long after the rising edge before
    step: float = 0.1e-9            # also ngspice's largest step
    options: str = MACRO_OPTIONS
    # Start the transient from the .ic states and the sources without an operating point: the
    # short benches spent about half their time in it (doc/ci-time.md).
    uic: bool = False

    def edge_time(self, index):
        return FIRST_EDGE + index * PERIOD

    @property
    def stop(self):
        return self.edge_time(len(self.edges) - 1) + self.tail


def read(address, sleep=0):
    return Access(en=1, we=0, address=address, sleep=sleep)


def write(address, data, sleep=0):
    return Access(en=1, we=1, address=address, data=data, sleep=sleep)


def idle(sleep=0):
    return Access(sleep=sleep)


def seconds(value):
    return f"{value * 1e9:.4f}n"


def pwl(levels, bench, delay=INPUT_DELAY):
    """A PWL of 0/1 levels, one for each edge, each set delay after the edge before."""
    points, last = [(0.0, levels[0])], levels[0]
    for index, level in enumerate(levels[1:], start=1):
        if level != last:
            start = bench.edge_time(index - 1) + delay
            points += [(start, last), (start + EDGE, level)]
            last = level
    return " ".join(f"{seconds(time)} {'{vdd}' if level else '0'}" for time, level in points)


def clock_pulse(first_edge, count=None):
    """A 100 MHz pulse train from edge first_edge, count pulses long or running to the end."""
    rise = FIRST_EDGE + first_edge * PERIOD - EDGE / 2
    train = f"pulse(0 {{vdd}} {seconds(rise)} {seconds(EDGE)} {seconds(EDGE)} {seconds(PERIOD / 2 - EDGE)} {seconds(PERIOD)}"
    return train + (f" {count})" if count else ")")


def clock_sources(bench):
    """CLK as one pulse source, or two in series where the clock stops and starts again."""
    if not bench.clock_stops:
        return [f"vclk clk_source 0 {clock_pulse(0)}"]
    held, running = bench.clock_stops
    return [f"vclk clk_source clk_restart {clock_pulse(0, held)}",
            f"vclk_restart clk_restart 0 {clock_pulse(running)}"]


def clock_input(sources):
    """The CLK sources, then 100 ohm into the kit clock buffer that drives the macro's CLK."""
    return sources + [f"rclk clk_source clk_in {SOURCE_OHMS}",
                      "xclkbuf clk clk_in vdrive 0 sg13g2_buf_8",
                      "xclkcap clk_in 0 cparasitic c=2f"]


def signal_levels(bench):
    table = {"en": [], "we": [], "sleep": []}
    table |= {f"a{bit}": [] for bit in range(4)} | {f"d{bit}": [] for bit in range(BITS)}
    for access in bench.edges:
        table["en"].append(access.en)
        table["we"].append(access.we)
        table["sleep"].append(access.sleep)
        for bit in range(4):
            table[f"a{bit}"].append(access.address >> bit & 1)
        for bit in range(BITS):
            table[f"d{bit}"].append(access.data >> bit & 1)
    reset = [0] * bench.reset_edges + [1] * (len(bench.edges) - bench.reset_edges)
    table["rst_n"] = reset
    return table


def driven_input(name, source, pin=None):
    """A source through 100 ohm into a kit buffer, whose output is the macro pin."""
    return [f"v{name} {name}_source 0 {source}", f"r{name} {name}_source {name}_in {SOURCE_OHMS}",
            f"xbuf_{name} {pin or name} {name}_in vdrive 0 sg13g2_buf_2"]


def macro_pins(own=""):
    """The nets on the macro's ports; own marks the outputs and supply of one of several macros."""
    tag = f"{own}_" if own else ""
    pins = ["clk", "en", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
    return pins + [f"q{tag}{bit}" for bit in range(BITS)] + [
        "sleep", f"ready{own}", f"asleep{own}", "rst_n", f"vdd{own}", "vddc", "0"]


def q_load(tag=""):
    """10 fF and the input stages of the register that captures each Q bit."""
    # No figure is a register's capture of Q, so an inv_1 stands for the flip-flop's D input
    # (its 740 nm gate loads Q a little more than D's 420 nm), and another inv_1 for its clock
    # input, which is exactly that inverter. 64 transistors in place of 512 (doc/ci-time.md).
    lines = []
    for bit in range(BITS):
        lines.append(f"xcq{tag}{bit} q{tag}{bit} 0 cparasitic c=10f")
        lines.append(f"xqd{tag}{bit} qd{tag}{bit} q{tag}{bit} vdrive 0 sg13g2_inv_1")
        lines.append(f"xqclk{tag}{bit} qclk{tag}{bit} clk vdrive 0 sg13g2_inv_1")
    return lines


def deck(bench):
    lines = [f"{bench.title} (generated by scripts/gen_benches.py)", "", ".include smiora_cells.inc", ""]
    # Trapezoidal integration with reltol 1e-3 (Gear cost 13 % more); the function and power
    # benches add LONG_RUN_OPTIONS, the others run at the defaults (doc/ci-time.md).
    lines += [f".option {bench.options}", ""]
    lines += [
        "* supplies: the macro through 1 ohm, the sequencer and the bench drivers apart",
        "vsup vdd_source 0 {vdd}",
        "rsup vdd_source vdd 1",
        "vseq vddc 0 {vdd}",
        "vdrive vdrive 0 {vdd}",
        "",
        "* device under test",
    ]
    lines += ["xdut " + " ".join(macro_pins()) + " smiora", ""]

    lines.append("* stimulus: sources through 100 ohm into kit buffers")
    levels = signal_levels(bench)
    lines += clock_input(clock_sources(bench))
    for name, values in levels.items():
        if name == "sleep" and not bench.sleep_from_flop:
            lines += driven_input(name, f"pwl({pwl(values, bench, bench.sleep_delay)})")
        elif name == "sleep":
            lines += driven_input(name, f"pwl({pwl(values, bench)})", pin="sleep_d")
            lines.append("xff_sleep sleep clk sleep_d vdrive vdrive 0 sg13g2_dfrbpq_1")
        else:
            lines += driven_input(name, f"pwl({pwl(values, bench)})")
    lines.append("")

    lines.append("* Q load: 10 fF and a register's D and clock inputs on each bit")
    lines += q_load()
    lines.append("")

    lines += bench.extra
    # A symmetric cell solves to its metastable point in the operating point, and hundreds
    # of them tipping at once stall the transient, so every cell starts in a fixed state.
    lines.append("* power-up state: VDDP discharged, every cell holding a fixed arbitrary word")
    lines.append(".ic v(xdut.vddp)=0")
    for row in range(WORDS):
        lines += cell_states(row, bench.preset.get(row, POWER_UP[row]))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(bench.saves + ["v(vdrive)"]),
        f"tran {seconds(bench.step)} {seconds(bench.stop)}" + (" uic" if bench.uic else ""),
        "let half = v(vdrive)[0] / 2",
    ]
    lines += bench.control
    lines += ["rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


MEMORY_VECTORS = ["clk", "en", "we", "ready"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
MEMORY_VECTORS += [f"q{bit}" for bit in range(BITS)]


def vddp_watch():
    """Lowest VDDP over VDD while any WWL is high."""
    # The unselected wordlines sit a few tens of mV up while VDDP ramps, so a sum of them would read
    # as a wordline high; each is compared with VDD / 2 and the comparisons are counted. (A nested
    # two-argument max of the 16 vectors did not finish in an hour of a function run.)
    count = " + ".join(f"(v(xdut.wwl{row}) gt 0.5 * v(vdd))" for row in range(WORDS))
    return [
        f"let wwl_count = {count}",
        "let vddp_ratio = v(xdut.vddp) / v(vdd) + 10 * (wwl_count lt 0.5)",
        "meas tran vddp_min_ratio min vddp_ratio",
    ]


WAKE_WRITE_ROW = 6


def walking_one(row, inverse=False):
    """A walking one, inverted on odd rows: consecutive rows are complementary in 14 bits,
    every row is unique, and reading the rows in order alternates most Q bits."""
    word = (1 << row) ^ (0xFFFF if row % 2 else 0)
    return word ^ 0xFFFF if inverse else word


# What smiora.hazards reads, in the order it is written: the wordlines, the read bitlines and Q
HAZARD_VECTORS = ["v(clk)", "v(vdd)", "v(xdut.iso)"]
HAZARD_VECTORS += [f"v(xdut.{net}{index})" for net in ("rwl", "wwl") for index in range(WORDS)]
HAZARD_VECTORS += [f"v(xdut.rbl{bit})" for bit in range(BITS)] + [f"v(q{bit})" for bit in range(BITS)]


def function_bench():
    # Reset, then an all-ones write at the first edge that accepts after release from a
    # discharged VDDP, read back at once; those 16 bits are reported apart from bits_correct.
    edges = [idle(sleep=1), write(WAKE_WRITE_ROW, 0xFFFF), read(WAKE_WRITE_ROW)]
    wake_write = FIRST_EDGE + PERIOD
    edges += [write(row, walking_one(row)) for row in range(WORDS)]
    edges += [read(row) for row in range(WORDS)]
    edges += [write(row, walking_one(row, True)) for row in range(WORDS)]
    # Power-down entry: the last read is taken at the edge that samples SLEEP (E0), so Q must hold
    # until the next edge captures it; a write and a read presented at E1 and E2 are refused by READY,
    # and the reads after wake-up show that they changed nothing.
    edges += [read(row) for row in range(WORDS - 1)] + [read(WORDS - 1, sleep=1)]
    entry = len(edges) - 1
    edges += [write(3, 0x0F0F, sleep=1), read(4, sleep=1), idle(sleep=1)]
    edges += [idle(sleep=0)]
    edges += [read(row) for row in range(WORDS)]
    edges += [idle()]
    # CLK stops for one cycle once ASLEEP is up and restarts for the wake-up, as the user may do.
    stopped = (entry + 3, entry + 4)
    asleep_at = FIRST_EDGE + (entry + 3) * PERIOD
    saves = [f"v({name})" for name in MEMORY_VECTORS] + ["v(asleep)", "v(vdd)", "v(xdut.vddp)"]
    saves += [vector for vector in HAZARD_VECTORS if vector not in saves]
    control = vddp_watch() + [
        f"meas tran wake_vddp_min_ratio min vddp_ratio from={seconds(wake_write)} to={seconds(wake_write + PERIOD)}",
        f"meas tran asleep_level find v(asleep) at={seconds(asleep_at)}",
        f"meas tran vdd_level find v(vdd) at={seconds(asleep_at)}",
        "let asleep_ratio = asleep_level / vdd_level",
        "print asleep_ratio",
        "wrdata function.dat " + " ".join(f"v({name})" for name in MEMORY_VECTORS),
        "wrdata function_lines.dat " + " ".join(HAZARD_VECTORS),
    ]
    return Bench("function", "Smiora function bench: wake-up write, unique rows and their inverse, "
                 "power-down with refused accesses, and wake-up",
                 edges, reset_edges=1, tail=1e-9, clock_stops=stopped, saves=saves, control=control,
                 options=LONG_RUN_OPTIONS)


ACCESS_EDGE = 3


def access_bench():
    # Rows 14 and 15 hold their words from power-up, so the figure is the read path's alone.
    edges = [idle(sleep=1), idle(sleep=0), read(14), read(15)]
    assert edges[ACCESS_EDGE] == read(15)
    rise = FIRST_EDGE + ACCESS_EDGE * PERIOD
    saves = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)] + ["v(xdut.rwl15)", "v(xdut.so15)"]
    control = [
        f"meas tran rwl_so_ns trig v(xdut.rwl15) val=$&half rise=1 targ v(xdut.so15) val=$&half rise=1 from={seconds(rise - 1e-9)}",
        "let rwl_to_so_ns = rwl_so_ns * 1e9",
        "print rwl_to_so_ns",
        "wrdata access.dat v(clk) " + " ".join(f"v(q{bit})" for bit in range(BITS)),
    ]
    # The run stops 1 ns after CLK falls, once the Q latch has closed on the measured read.
    bench = Bench("access", "Smiora access bench: read of 0 on row 15 after a read of 1", edges,
                  tail=PERIOD / 2 + 1e-9, saves=saves, control=control, uic=True)
    bench.preset = {14: 0xFFFF, 15: 0x0000}
    return bench


WAKE_WORD = 0xA5C3


def cell_states(row, word, array="xdut.xarray", high_only=False):
    # The array is simulated as its flat extraction, where a cell's Q is the net xcell_R_C_q.
    lines = []
    for bit in range(BITS):
        high, low = ("q", "qb") if word >> bit & 1 else ("qb", "q")
        cell = f"v({array}.xcell_{row}_{bit}"
        lines.append(f".ic {cell}_{high})={{vdd}}" + ("" if high_only else f" {cell}_{low})=0"))
    return lines


def wake_bench():
    # Asleep from reset with VDDP at 0 V and word 9 already stored; SLEEP comes from a kit
    # flip-flop, so it falls just after edge 2 and is sampled at the falling edge that follows.
    edges = [idle(sleep=1), idle(sleep=1), idle(sleep=0), read(9)]
    saves = ["v(sleep)", "v(vdd)", "v(xdut.vddp)", "v(xdut.iso)"] + [f"v(q{bit})" for bit in range(BITS)]
    control = [
        "meas tran vddp_iso find v(xdut.vddp) when v(xdut.iso)=$&half fall=1",
        "meas tran vdd_iso find v(vdd) when v(xdut.iso)=$&half fall=1",
        "let vddp_iso_ratio = vddp_iso / vdd_iso",
        "print vddp_iso_ratio",
        "wrdata wake.dat v(sleep) " + " ".join(f"v(q{bit})" for bit in range(BITS)),
    ]
    bench = Bench("wake", "Smiora wake-up bench: release with VDDP discharged, read at the first accepting edge",
                  edges, reset_edges=1, tail=PERIOD - 1e-9, saves=saves, control=control, sleep_from_flop=True, uic=True)
    bench.preset = {9: WAKE_WORD}
    return bench


def wake_late_bench():
    # As the wake bench, but SLEEP falls 0.1 ns after a falling edge, the latest release there is:
    # it waits a whole cycle for the next falling edge.
    bench = wake_bench()
    bench.name, bench.title = "wake_late", "Smiora wake-up record: SLEEP falling just after a falling edge"
    bench.sleep_from_flop, bench.sleep_delay = False, PERIOD / 2 + 0.1e-9
    bench.control = [line.replace("wake.dat", "wake_late.dat") for line in bench.control]
    return bench


WAVES_ROW = 5
WAVES_INVERSE_ROW = 10
WAVES_BIT = 2


def waves_bench():
    # Record only: a write that flips every cell of its row, the read-back, and a read of a row
    # holding the inverse word, so the plotted bit is written 1, read 1 and then read 0.
    word = POWER_UP[WAVES_ROW] ^ 0xFFFF
    assert word >> WAVES_BIT & 1 and not POWER_UP[WAVES_ROW] >> WAVES_BIT & 1
    edges = [idle(sleep=1), idle(sleep=0), write(WAVES_ROW, word), read(WAVES_ROW), read(WAVES_INVERSE_ROW)]
    nodes = ["v(clk)", "v(vdrive)", f"v(xdut.wwl{WAVES_ROW})", f"v(xdut.rwl{WAVES_ROW})",
             f"v(xdut.rwl{WAVES_INVERSE_ROW})", f"v(xdut.vddcell{WAVES_ROW})", f"v(xdut.wbl{WAVES_BIT})",
             f"v(xdut.xarray.xcell_{WAVES_ROW}_{WAVES_BIT}_q)", f"v(xdut.rbl{WAVES_BIT})",
             f"v(xdut.so{WAVES_BIT})", f"v(q{WAVES_BIT})"]
    bench = Bench("waves", "Smiora waveform record: a write, its read-back and a read of the inverse word",
                  edges, tail=PERIOD / 2 + 1e-9, saves=nodes[:1] + nodes[2:],
                  control=["wrdata waves.dat " + " ".join(nodes)])
    bench.preset = {WAVES_INVERSE_ROW: word ^ 0xFFFF}
    return bench


def wake_waves_bench():
    # Record only: the wake bench's edges, with the handshake and the periphery rail in its table
    bench = wake_bench()
    bench.name, bench.title = "wake_waves", "Smiora wake-up waveform record: the wake bench with the handshake saved"
    nodes = ["v(clk)", "v(vdrive)", "v(sleep)", "v(ready)", "v(asleep)", "v(xdut.iso)", "v(xdut.hdr_off)",
             "v(vdd)", "v(xdut.vddp)"] + [f"v(q{bit})" for bit in range(BITS)]
    bench.saves = [node for node in nodes if node != "v(vdrive)"]
    bench.control = ["wrdata wake_waves.dat " + " ".join(nodes)]
    return bench


def power_bench():
    edges = [idle(sleep=1), idle(sleep=0)]
    data = [0x3C5A, 0xC3A5, 0x0FF0, 0xF00F, 0x6996, 0x9669]
    warm = 4
    for index, word in enumerate(data):
        edges += [write(index, word), read(index + 8)]
    start = FIRST_EDGE + (2 + warm) * PERIOD
    stop = FIRST_EDGE + len(edges) * PERIOD
    saves = ["v(vdd)", "v(vddc)", "i(vsup)", "i(vseq)"]
    control = [
        "let power_macro = -v(vdd) * i(vsup)",
        "let power_sequencer = -v(vddc) * i(vseq)",
        f"meas tran energy_macro integ power_macro from={seconds(start)} to={seconds(stop)}",
        f"meas tran energy_sequencer integ power_sequencer from={seconds(start)} to={seconds(stop)}",
        f"let active_uw = (energy_macro + energy_sequencer) / {seconds(stop - start)} * 1e6",
        "print active_uw",
    ]
    return Bench("power", "Smiora active power bench: alternating writes and reads at 100 MHz", edges,
                 tail=PERIOD + 1e-9, saves=saves, control=control, options=LONG_RUN_OPTIONS)


def asleep_macros(vddp, split=False):
    """Two macros, one storing all 0 and one all 1, each on its own VDD source, VDDP starting at vddp."""
    lines = []
    for pattern in (0, 1):
        instance = f"xall{pattern}"
        lines.append(f"* macro storing all {pattern}")
        if split:
            pins = macro_pins(str(pattern))
            supply = pins.index(f"vdd{pattern}")
            joined = [split_net(pin, pattern) for pin in SPLIT_PINS]
            lines.append(f"{instance} " + " ".join(pins[:supply] + joined + pins[supply + 1:]) + " smiora_split")
        else:
            lines.append(f"{instance} " + " ".join(macro_pins(str(pattern))) + " smiora")
        lines += q_load(f"{pattern}_")
        lines.append(f".ic v({vddp_node(pattern, split)})={vddp}")
        # Pinning a cell's low node at 0 through the operating point would hold the latches' ground
        # down with it, so the split pins the high nodes alone and lets the ground settle.
        for row in range(WORDS):
            lines += cell_states(row, 0xFFFF * pattern, f"{instance}.xarray", high_only=split)
        lines.append("")
    return lines


def vddp_node(pattern, split):
    """VDDP of one macro: a pin of the split variant, an inner net of the macro."""
    return f"vddp{pattern}" if split else f"xall{pattern}.vddp"


def pd_supplies():
    lines = ["* supplies: each macro through 1 ohm, the sequencers and the bench drivers apart",
             "vseq vddc 0 {vdd}", "vdrive vdrive 0 {vdd}"]
    for pattern in (0, 1):
        lines += [f"vsup{pattern} vdd_source{pattern} 0 {{vdd}}", f"rsup{pattern} vdd_source{pattern} vdd{pattern} 1"]
    return lines + [""]


def pd_current(start, stop, split=False):
    """Mean supply current of each macro from start to stop, and the larger of the two as ipd_na."""
    return [
        f"meas tran current_all0 avg i(vsup0) from={seconds(start)} to={seconds(stop)}",
        f"meas tran current_all1 avg i(vsup1) from={seconds(start)} to={seconds(stop)}",
        f"meas tran vddp_all0 find v({vddp_node(0, split)}) at={seconds(stop - 1e-9)}",
        f"meas tran vddp_all1 find v({vddp_node(1, split)}) at={seconds(stop - 1e-9)}",
        "let ipd_all0_na = -current_all0 * 1e9",
        "let ipd_all1_na = -current_all1 * 1e9",
        "let ipd_na = max(ipd_all0_na, ipd_all1_na)",
        "print ipd_all0_na ipd_all1_na ipd_na",
    ]


PDCUR_STOP = 1e-6
PDCUR_WINDOW = 200e-9

# Consumers of the split variant: the pin that feeds each, and whether its current leaves the macro there
SPLIT_CONSUMERS = {"assist_vdd": ("VDD_ASSIST", 1), "assist_return": ("VSSL_ASSIST", -1), "assist_bulk": ("VSS_ASSIST", -1),
                   "header": ("VDD_HEADER", 1), "retention": ("VDD_RETENTION", 1), "iso": ("VDD_ISO", 1),
                   "array_vddp": ("VDDP_ARRAY", 1)}


def pd_split(start, stop):
    """Each consumer's mean current, the worse of the two macros, and how far the parts miss the total."""
    window = f"from={seconds(start)} to={seconds(stop)}"
    lines = []
    for pattern in (0, 1):
        for consumer, (pin, sign) in SPLIT_CONSUMERS.items():
            lines.append(f"meas tran {consumer}{pattern} avg i(xall{pattern}:{pin.lower()}) {window}")
            lines.append(f"let {consumer}{pattern}_na = {sign} * {consumer}{pattern} * 1e9")
        # The assists' VDD feeds the latches through VDDCELL and the assists' own sink, which returns
        # on VSSL and, through its junctions, on the substrate.
        lines += [f"let assist_own{pattern}_na = assist_return{pattern}_na + assist_bulk{pattern}_na",
                  f"let latches{pattern}_na = assist_vdd{pattern}_na - assist_own{pattern}_na",
                  f"let parts{pattern}_na = assist_vdd{pattern}_na + header{pattern}_na + retention{pattern}_na"
                  f" + iso{pattern}_na",
                  f"let split_error{pattern} = abs(parts{pattern}_na - ipd_all{pattern}_na)"
                  f" / ipd_all{pattern}_na * 100",
                  f"meas tran vssl{pattern} avg v(vssl{pattern}) {window}"]
    for consumer in ("latches", "assist_own", "header", "retention", "iso", "array_vddp"):
        lines.append(f"let pd_{consumer}_na = max({consumer}0_na, {consumer}1_na)")
    lines += ["let split_error_pct = max(split_error0, split_error1)",
              "let vssl_mv = min(vssl0, vssl1) * 1e3",
              "print pd_latches_na pd_assist_own_na pd_header_na pd_retention_na pd_iso_na pd_array_vddp_na",
              "print latches0_na latches1_na header0_na header1_na array_vddp0_na array_vddp1_na",
              "print split_error_pct vssl_mv vddp_all0 vddp_all1"]
    return lines


def pdcur_deck():
    """Both macros asleep from reset with CLK held and VDDP from 0 V, split by consumer."""
    lines = ["Smiora power-down current bench (generated by scripts/gen_benches.py)", "",
             ".include smiora_cells.inc", "", f".option {MACRO_OPTIONS}", ""]
    lines += pd_supplies()

    held = {"clk": 0, "en": 0, "we": 0, "sleep": 1, "rst_n": 0} | {f"a{bit}": 0 for bit in range(4)}
    held |= {f"d{bit}": 0 for bit in range(BITS)}
    lines.append("* inputs held, CLK stopped low, reset asserted")
    for name, level in held.items():
        lines += driven_input(name, "{vdd}" if level else "0")
    lines.append("")

    # The split variant brings each consumer out to a pin; the bench joins them again and the
    # simulator's probes measure each join.
    probe, probed = split_probes()
    lines.append(probe)
    # VDDP starts discharged, so the header sees its whole drain-source voltage from the start.
    lines += asleep_macros("0", split=True)
    lines += [".control", "save i(vsup0) i(vsup1) v(vddp0) v(vddp1) v(vssl0) v(vssl1)"
              + probed,
              f"tran 5n {seconds(PDCUR_STOP)}"]
    lines += pd_current(PDCUR_STOP - PDCUR_WINDOW, PDCUR_STOP, split=True)
    lines += pd_split(PDCUR_STOP - PDCUR_WINDOW, PDCUR_STOP)
    lines += ["rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


def split_pin(pin):
    """Position of a pin on the split variant's port list, counted from 1 as .probe counts."""
    ports = ["CLK", "EN", "WE", "A0", "A1", "A2", "A3"] + [f"D{bit}" for bit in range(BITS)] + [
        f"Q{bit}" for bit in range(BITS)] + ["SLEEP", "READY", "ASLEEP", "RST_N"] + SPLIT_PINS + ["VDDC", "VSS"]
    return ports.index(pin) + 1


def split_net(pin, pattern):
    """The bench net that joins a pin of the split variant to the rest of one macro."""
    if pin.startswith("VDD_"):
        return f"vdd{pattern}"
    if pin.startswith("VSSL"):
        return f"vssl{pattern}"
    if pin.startswith("VDDP"):
        return f"vddp{pattern}"
    return "0"


def split_probes():
    """The .probe card on every join of both macros, and the same currents for a save line."""
    joins = [(pattern, pin) for pattern in (0, 1) for pin, _ in SPLIT_CONSUMERS.values()]
    probe = ".probe " + " ".join(f"i(xall{pattern},{split_pin(pin)})" for pattern, pin in joins)
    return probe, "".join(f" i(xall{pattern}:{pin.lower()})" for pattern, pin in joins)


SETTLED_STOP = 40e-6


def pdcur_settled_deck():
    """Both macros awake, then into power-down through the sequencer, CLK stopped at ASLEEP."""
    # Woken from reset with VDDP still charged, so the header turns on without a surge. SLEEP
    # is sampled high at edge 2, the header turns off at edge 4, and CLK stops after it.
    edges = [idle(sleep=1), idle(sleep=0), idle(sleep=1), idle(sleep=1), idle(sleep=1)]
    bench = Bench("pdcur_settled", "", edges)
    levels = signal_levels(bench)
    lines = ["Smiora settled power-down current: entry through the sequencer, CLK stopped at ASLEEP"
             " (generated by scripts/gen_benches.py)", "",
             ".include smiora_cells.inc", "", f".option {MACRO_OPTIONS}", ""]
    lines += pd_supplies()
    lines.append("* stimulus: sources through 100 ohm into kit buffers, CLK stopped low after edge 4")
    lines += clock_input([f"vclk clk_source 0 {clock_pulse(0, len(edges))}"])
    for name, values in levels.items():
        lines += driven_input(name, f"pwl({pwl(values, bench)})")
    lines.append("")
    probe, probed = split_probes()
    lines.append(probe)
    lines += asleep_macros("{vdd}", split=True)

    # VDDP is settled once it moves less than 1 mV/us over the last microsecond.
    lines += [".control", "save i(vsup0) i(vsup1) v(vddp0) v(vddp1) v(vssl0) v(vssl1) v(asleep0) v(asleep1) v(vdrive)"
              + probed,
              f"tran 10n {seconds(SETTLED_STOP)}"]
    lines += pd_current(SETTLED_STOP - PDCUR_WINDOW, SETTLED_STOP, split=True)
    lines += pd_split(SETTLED_STOP - PDCUR_WINDOW, SETTLED_STOP)
    # Entry: from the edge that samples SLEEP (edge 2) to 5 ns after the header turns off (edge 4).
    entry_start, entry_stop = bench.edge_time(2), bench.edge_time(4) + 5e-9
    for pattern in (0, 1):
        lines += [
            f"meas tran entry_avg{pattern} avg i(vsup{pattern}) from={seconds(entry_start)} to={seconds(entry_stop)}",
            f"meas tran entry_peak{pattern} min i(vsup{pattern}) from={seconds(entry_start)} to={seconds(entry_stop)}",
        ]
    lines += ["let entry_avg_ua = -min(entry_avg0, entry_avg1) * 1e6",
              "let entry_peak_ua = -min(entry_peak0, entry_peak1) * 1e6",
              "print entry_avg_ua entry_peak_ua"]
    for pattern in (0, 1):
        lines += [
            f"meas tran vddp_before{pattern} find v(vddp{pattern}) at={seconds(SETTLED_STOP - 1e-6)}",
            f"let drift{pattern} = abs(vddp_all{pattern} - vddp_before{pattern}) * 1e3",
            f"meas tran asleep_level{pattern} find v(asleep{pattern}) at={seconds(SETTLED_STOP)}",
        ]
    lines += ["let vddp_drift_mv_us = max(drift0, drift1)",
              "let asleep_ratio = min(asleep_level0, asleep_level1) / v(vdrive)[0]",
              "print vddp_all0 vddp_all1 vddp_drift_mv_us asleep_ratio",
              "rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


def ratio_deck():
    """Read current of row 0 against the leakage of the idle rows, every RBL held at the sense trip."""
    lines = ["Smiora read-to-leakage ratio bench (generated by scripts/gen_benches.py)", "",
             ".include smiora_cells.inc", "", ".param trip=0.65", ""]
    lines += ["vsup vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", ""]
    lines.append("* row 0 rises at 5 ns, every other wordline held low through 100 ohm")
    lines.append("vrwl0 rwl0_source 0 pwl(0 0 4.95n 0 5.05n {vdd})")
    lines.append(f"rrwl0 rwl0_source rwl0 {SOURCE_OHMS}")
    for row in range(1, WORDS):
        lines.append(f"rrwl{row} rwl{row} 0 {SOURCE_OHMS}")
    for row in range(WORDS):
        lines.append(f"rwwl{row} wwl{row} 0 {SOURCE_OHMS}")
        lines.append(f"rwas{row} was{row} 0 {SOURCE_OHMS}")
        lines.append(f"xassist{row} was{row} vddcell{row} vdd 0 0 sm_rowassist")
    lines.append("")
    # The sources on RBL stand where the sense stage would trip: the current into each is the measurement.
    lines.append("* RBL held at the sense trip, WBL low, precharge off, keepers off")
    for bit in range(BITS):
        lines.append(f"vrbl{bit} rbl{bit} 0 {{trip*vdd}}")
        lines.append(f"rwbl{bit} wbl{bit} 0 {SOURCE_OHMS}")
        lines.append(f"rso{bit} so{bit} vdrive {SOURCE_OHMS}")
    lines += ["rpcreq pcreq 0 100", "riso iso 0 100", ""]
    pins = [f"wwl{row}" for row in range(WORDS)] + [f"rwl{row}" for row in range(WORDS)]
    pins += [f"vddcell{row}" for row in range(WORDS)] + [f"wbl{bit}" for bit in range(BITS)]
    pins += [f"rbl{bit}" for bit in range(BITS)] + [f"so{bit}" for bit in range(BITS)] + ["pcreq", "iso", "vdd", "0", "0"]
    lines.append("* VDDP on the bench supply. VSSL is grounded because the retention footer, which holds it")
    lines.append("* at ground in an awake macro, is not in this bench.")
    lines.append("xarray " + " ".join(pins) + " sm_array")
    lines.append("")
    lines.append("* every cell stores 0, so the accessed cell's E4 conducts")
    for row in range(WORDS):
        lines += cell_states(row, 0, "xarray")
    lines += [
        "",
        ".control",
        "save i(vrbl15)",
        "tran 0.1n 10n",
        "meas tran current_idle avg i(vrbl15) from=3n to=4.5n",
        "meas tran current_read avg i(vrbl15) from=8n to=9.5n",
        # Every cell holds the same value and bias, so 15 idle cells leak 15/16 of what 16 do.
        "let leak15 = current_idle * 15 / 16",
        "let iread_ua = (leak15 - current_read) * 1e6",
        "let leak15_na = abs(leak15) * 1e9",
        "let ratio = (leak15 - current_read) / abs(leak15)",
        "print iread_ua leak15_na ratio",
        "rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


DECKS = {"pdcur": pdcur_deck, "ratio": ratio_deck, "pdcur_settled": pdcur_settled_deck}

BENCHES = {"function": function_bench, "access": access_bench, "wake": wake_bench,
           "power": power_bench, "wake_late": wake_late_bench,
           "waves": waves_bench, "wake_waves": wake_waves_bench}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="where the decks go")
    parser.add_argument("names", nargs="*", help="benches to write (default: all)")
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.names or [*BENCHES, *DECKS]:
        text = DECKS[name]() if name in DECKS else deck(BENCHES[name]())
        (arguments.folder / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
