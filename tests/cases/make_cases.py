# Generator of the synthetic .dat cases in this folder: python3 tests/cases/make_cases.py [FOLDER]

import sys
from pathlib import Path

import numpy as np

VDD = 1.2
EDGE = 0.1e-9
NS = 1e-9
FEMTO = 1e-15


def write(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value:.6g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def signal(start, changes, high=VDD):
    """Knots of a logic signal: start level, then (time, level) steps with linear edges."""
    knots = [(0.0, start * high)]
    level = start
    for time, new in changes:
        knots.append((time - EDGE / 2, level * high))
        knots.append((time + EDGE / 2, new * high))
        level = new
    return knots


def sample(knots, grid):
    times, values = zip(*knots)
    return np.interp(grid, times, values)


def transient(path, signals, stop):
    knots = [time for knots in signals.values() for time, _ in knots]
    grid = np.unique(np.round(np.array([0.0, stop] + knots) / FEMTO) * FEMTO)
    grid = grid[grid <= stop]
    write(path, ["time"] + list(signals), [grid] + [sample(knots, grid) for knots in signals.values()])


def clock(first_rise, period, stop, start=0, high=VDD):
    changes = []
    time = first_rise
    level = start
    while time < stop:
        level = 1 - level
        changes.append((time, level))
        time += period / 2
    return signal(start, changes, high)


# Butterfly curves

def ramp(trip, width, sweep):
    """Inverter with a linear fall of the given width centred on trip."""
    corners = [trip - width / 2, trip + width / 2]
    return np.interp(sweep, [0.0, *corners, VDD], [VDD, VDD, 0.0, 0.0])


def ramp_sweep(trip, width):
    return np.unique(np.round(np.r_[np.linspace(0, VDD, 25), trip - width / 2, trip + width / 2], 9))


def tanh_inverter(sweep, trip=0.6, gain=8.0):
    return VDD / 2 * (1 - np.tanh(gain * (sweep - trip)))


def jittered(count, seed):
    grid = np.linspace(0, VDD, count)
    grid[1:-1] += np.random.default_rng(seed).uniform(-0.4, 0.4, count - 2) * VDD / (count - 1)
    return grid


def butterfly(folder, mode, inverter_a, inverter_b):
    (sweep_a, out_a), (sweep_b, out_b) = inverter_a, inverter_b
    write(folder / f"{mode}_a.dat", ["v-sweep", "v(xcell.qb)"], [sweep_a, out_a])
    write(folder / f"{mode}_b.dat", ["v-sweep", "v(xcell.q)"], [sweep_b, out_b])


def ramp_pair(trip, width):
    sweep = ramp_sweep(trip, width)
    return sweep, ramp(trip, width, sweep)


def butterflies(root):
    base = root / "butterfly"
    butterfly(base / "steps", "read", ramp_pair(0.6, 0.002), ramp_pair(0.6, 0.002))
    butterfly(base / "steps", "hold", ramp_pair(0.6, 0.2), ramp_pair(0.6, 0.2))

    butterfly(base / "upper_small", "read", ramp_pair(0.4, 0.002), ramp_pair(0.5, 0.002))
    butterfly(base / "upper_small", "hold", ramp_pair(0.6, 0.2), ramp_pair(0.6, 0.2))
    butterfly(base / "lower_small", "read", ramp_pair(0.75, 0.002), ramp_pair(0.7, 0.002))
    butterfly(base / "lower_small", "hold", ramp_pair(0.6, 0.2), ramp_pair(0.6, 0.2))

    sweep_a, sweep_b = jittered(161, 1), jittered(113, 2)
    smooth = (sweep_a, tanh_inverter(sweep_a)), (sweep_b, tanh_inverter(sweep_b))
    butterfly(base / "tanh", "read", *smooth)
    butterfly(base / "tanh", "hold", ramp_pair(0.6, 0.2), ramp_pair(0.6, 0.2))

    # Q stays high whatever QB is, so only the lower-right lobe exists
    sweep = np.linspace(0, VDD, 121)
    stuck = VDD / 2 * (1 - np.tanh(5 * (sweep - 1.4)))
    butterfly(base / "monostable", "read", (sweep, tanh_inverter(sweep)), (sweep, stuck))
    butterfly(base / "monostable", "hold", *smooth)


# Write trip

def write_sweep(path, flip, starts_high):
    """WWL rising from 0 V with Q and QB mirrored about a flip at the given level, so q - qb = 0 there."""
    sweep = np.round(np.arange(0, 1.3 + 1e-9, 0.02), 6)
    toward = (flip - sweep) if starts_high else (sweep - flip)
    q = VDD / 2 * (1 + np.tanh(toward / 0.01))
    write(path, ["v-sweep", "v(xcell.q)", "v(xcell.qb)"], [sweep, q, VDD - q])


def boost_pulse(path, plateau):
    """WWL driven to VDD at 1 ns, boosted at 1.5 ns along the given (time, level) plateau, falling at 5 ns.

    WREN is at half its level at 0.95 ns and again at 4.95 ns, 50 ps ahead of each WWL edge.
    """
    knots = [(0.0, 0.0), (1 * NS, 0.0), (1.1 * NS, VDD), (1.5 * NS, VDD), *plateau, (5.1 * NS, 0.0)]
    enable = signal(0, [(0.95 * NS, 1), (4.95 * NS, 0)])
    transient(path, {"v(wwl)": knots, "v(wren)": enable}, 6 * NS)


FLAT = [(1.6 * NS, 1.3), (5 * NS, 1.3)]


def write_set(folder, flip0, flip1, plateau=FLAT):
    write_sweep(folder / "write0.dat", flip0, True)
    write_sweep(folder / "write1.dat", flip1, False)
    boost_pulse(folder / "boost.dat", plateau)


def write_cases(root):
    base = root / "write"
    write_set(base / "known", 0.55, 0.98)
    write_set(base / "write0_smaller", 1.10, 0.90)
    write_set(base / "late", 0.55, 1.2, [(1.6 * NS, 1.16), (5 * NS, 1.16)])
    write_set(base / "no_flip", 1.6, 0.98)

    # Overshoot to 1.38 V, a dip to 1.27 V in mid-plateau and a partial recovery before the fall
    sag = [(1.6 * NS, 1.38), (1.8 * NS, 1.32), (3 * NS, 1.27), (4.9 * NS, 1.29), (5 * NS, 1.29)]
    write_set(base / "sag", 0.55, 0.98, sag)

    # The boosted rail sags to 15 % below the 1.38 V peak 0.1 ns before WREN is at half its level,
    # and on to 1.17 V by the WWL edge
    droop = [(1.6 * NS, 1.38), (1.8 * NS, 1.35), (4.85 * NS, 1.173), (5 * NS, 1.17)]
    write_set(base / "droop", 0.55, 0.98, droop)
    write_set(base / "droop_write0_smaller", 1.10, 0.90, droop)

    # Short overshoot to 1.50 V at 1.55 ns, then a flat 1.28 V plateau
    overshoot = [(1.55 * NS, 1.5), (1.65 * NS, 1.28), (5 * NS, 1.28)]
    write_set(base / "overshoot", 0.55, 0.98, overshoot)
    write_set(base / "overshoot_write0_smaller", 1.10, 0.90, overshoot)


# Access

def access_cases(root):
    base = root / "access"
    stop = 22 * NS
    clk = clock(5 * NS, 10 * NS, stop)

    def case(name, q0, q1, q15, clk_knots=clk):
        transient(base / name, {"v(clk)": clk_knots, "v(xdut.q0)": q0, "v(xdut.q1)": q1,
                                "v(xdut.q15)": q15}, stop)

    # First read leaves every bit high (q15 was already high), the second brings them low
    def bit(access, first=7 * NS):
        changes = [(first, 1)] if first else []
        return signal(0 if first else 1, changes + [(15 * NS + access, 0)])

    case("clean.dat", bit(2.3 * NS), bit(2.8 * NS), bit(1.5 * NS, first=None))
    case("swapped_bits.dat", bit(2.8 * NS), bit(2.3 * NS), bit(1.5 * NS, first=None))
    glitch = signal(0, [(7 * NS, 1), (16.0 * NS, 0), (16.4 * NS, 1), (17.3 * NS, 0)])
    case("glitch.dat", glitch, bit(2.8 * NS), bit(1.5 * NS, first=None))
    inverted = clock(5 * NS, 10 * NS, stop, start=1)
    case("inverted_clk.dat", bit(2.3 * NS), bit(2.8 * NS), bit(1.5 * NS, first=None), inverted)

    # Clock starts high: Q moves after the falling edge at 10 ns and again after the rise at 15 ns
    falling = signal(1, [(10 * NS, 0), (15 * NS, 1), (20 * NS, 0)])
    late = signal(0, [(11 * NS, 1), (17.5 * NS, 0)])
    steady = signal(1, [(12 * NS, 0), (16.5 * NS, 1)])
    transient(base / "falling_first.dat", {"clk": falling, "q0": late, "q1": steady}, stop)


# Memory replay

MEMORY_VDD = 1.0
SEQUENCE = [
    # en, we, ready, address, data
    (1, 1, 1, 3, 0xA5A5),
    (1, 1, 1, 5, 0x0F0F),
    (1, 0, 1, 3, 0xFFFF),
    (1, 0, 1, 5, 0xFFFF),
    (1, 1, 0, 7, 0xFFFF),
    (1, 0, 1, 7, 0x0000),
    (0, 1, 1, 3, 0x0000),
    (1, 0, 1, 3, 0x0000),
    (0, 0, 1, 0, 0x0000),
]
# Q after each read edge: the read of word 5 returns one wrong bit, the unwritten word 7 reads all ones
READ_DATA = {2: 0xA5A5, 3: 0x0F0B, 5: 0xFFFF, 7: 0xA5A5}


def memory_trace(path, cycles):
    period = 10 * NS
    stop = (cycles - 1) * period + 8 * NS
    signals = {"clk": clock(5 * NS, period, stop, high=MEMORY_VDD)}

    def field(values):
        changes = [(k * period, values[k]) for k in range(1, len(values)) if values[k] != values[k - 1]]
        return signal(values[0], changes, MEMORY_VDD)

    steps = SEQUENCE[:cycles]
    for index, name in enumerate(("en", "we", "ready")):
        signals[name] = field([step[index] for step in steps])
    for bit in range(4):
        signals[f"a{bit}"] = field([step[3] >> bit & 1 for step in steps])
    for bit in range(16):
        signals[f"d{bit}"] = field([step[4] >> bit & 1 for step in steps])

    word = 0
    updates = []
    for edge, value in sorted(READ_DATA.items()):
        if edge < cycles:
            updates.append((5 * NS + edge * period + 2 * NS, value))
    for bit in range(16):
        changes = []
        level = word >> bit & 1
        for time, value in updates:
            if value >> bit & 1 != level:
                level = value >> bit & 1
                changes.append((time, level))
        signals[f"q{bit}"] = signal(word >> bit & 1, changes, MEMORY_VDD)
    transient(path, signals, stop)


def memory_cases(root):
    memory_trace(root / "memcheck" / "sequence.dat", len(SEQUENCE))
    memory_trace(root / "memcheck" / "last_read.dat", len(SEQUENCE) - 1)


# Wake-up

WAKE_WORD = 0xA5A5


def wake_trace(path, changes, sleep=((20 * NS, 0),), settle=32 * NS, stop=40 * NS):
    """Q is low while asleep except q8. Bits named in changes move as given, other set bits rise at settle."""
    signals = {"v(sleep)": signal(1, list(sleep))}
    for bit in range(16):
        if bit in changes:
            knots = signal(0, changes[bit])
        elif bit == 8:
            knots = signal(1, [])
        elif WAKE_WORD >> bit & 1:
            knots = signal(0, [(settle, 1)])
        else:
            knots = signal(0, [])
        signals[f"v(xdut.q{bit})"] = knots
    transient(path, signals, stop)


def wake_cases(root):
    common = {0: [(31 * NS, 1)], 1: [(30 * NS, 1), (31 * NS, 0)], 2: [(33.4 * NS, 1)]}
    wake_trace(root / "wake" / "release.dat", common)
    # q15 is right at 31.5 ns, drops again and settles last
    bounce = {15: [(31.5 * NS, 1), (32.5 * NS, 0), (34 * NS, 1)]}
    wake_trace(root / "wake" / "late_bit15.dat", {**common, **bounce})

    # q2 reaches 1 first of all bits at 29 ns, drops and settles last at 35.5 ns
    early = {2: [(29 * NS, 1), (30.5 * NS, 0), (35.5 * NS, 1)]}
    wake_trace(root / "wake" / "slow_first.dat", {**common, **early})
    # q14 should stay 0 but moves only after every other bit has settled, last at 36.2 ns
    late = {14: [(34 * NS, 1), (35 * NS, 0), (35.6 * NS, 1), (36.2 * NS, 0)]}
    wake_trace(root / "wake" / "slow_last.dat", {**common, **late})

    # SLEEP is raised again at 24 ns and falls for good at 30 ns, q1 answers the first fall
    shifted = {0: [(41 * NS, 1)], 1: [(22 * NS, 1), (23 * NS, 0)], 2: [(43.4 * NS, 1)]}
    wake_trace(root / "wake" / "two_falls.dat", shifted, sleep=((20 * NS, 0), (24 * NS, 1), (30 * NS, 0)),
               settle=42 * NS, stop=50 * NS)


# Hazards

HAZARD_SUPPLY = 1.1     # the macro's own supply node, below nominal so that the ratios must use it
HAZARD_PERIOD = 10 * NS
HAZARD_SEQUENCE = [
    # en, we, ready, address, data
    (1, 1, 1, 3, 0xA5A5),
    (1, 1, 1, 6, 0x0FF0),
    (1, 0, 1, 3, 0x0000),
    (1, 0, 1, 6, 0x0000),
    (1, 0, 0, 3, 0x0000),
    (0, 0, 0, 0, 0x0000),
    (0, 0, 0, 0, 0x0000),
]
ISO_RISE = 50 * NS


def hazard_edge(index):
    return 5 * NS + index * HAZARD_PERIOD


def pulse(start, stop, level, rest=0):
    return [(start, level), (stop, rest)]


def hazard_run(folder, glitches=(), selected=None, droops=None, q_moves=None):
    """Run folder of the hazards bench. Arguments name lines and bits as in the two files.

    glitches: (line, start, stop, fraction of the supply) on wordlines, beside a small one on WWL3.
    selected: edge index to the level of its selected wordline, as a fraction of the supply.
    droops: bitline events of the precharged columns, replacing the default ones.
    q_moves: Q bit to its own list of (time, level), replacing the one from the reads.
    """
    stop = hazard_edge(len(HAZARD_SEQUENCE) - 1) + 2 * NS
    clk = clock(5 * NS, HAZARD_PERIOD, stop)

    # Pins
    pins = {"clk": clk}

    def field(values):
        changes = [(hazard_edge(k - 1) + NS, values[k]) for k in range(1, len(values)) if values[k] != values[k - 1]]
        return signal(values[0], changes)

    for index, name in enumerate(("en", "we", "ready")):
        pins[name] = field([step[index] for step in HAZARD_SEQUENCE])
    for bit in range(4):
        pins[f"a{bit}"] = field([step[3] >> bit & 1 for step in HAZARD_SEQUENCE])
    for bit in range(16):
        pins[f"d{bit}"] = field([step[4] >> bit & 1 for step in HAZARD_SEQUENCE])

    # Reference replay
    memory, reads = {}, []
    for index, (en, we, ready, address, data) in enumerate(HAZARD_SEQUENCE):
        if en and ready and we:
            memory[address] = data
        elif en and ready:
            reads.append((index, memory[address]))

    # Wordlines, RWL6 of the second read reaching only 0.93 VDD unless given
    if selected is None:
        selected = {3: 0.93}
    events = {f"{net}{row}": [] for net in ("rwl", "wwl") for row in range(16)}
    for index, (en, we, ready, address, _) in enumerate(HAZARD_SEQUENCE):
        level = selected.get(index, 1)
        if en and ready and level:
            edge = hazard_edge(index)
            events[f"{'wwl' if we else 'rwl'}{address}"] += pulse(edge + 0.3 * NS, edge + 5.3 * NS, level)
    # WWL3 couples up to 0.04 VDD while its own row is read
    for line, start, end, level in [("wwl3", 26 * NS, 26.4 * NS, 0.04), *glitches]:
        events[line] += pulse(start, end, level)

    # Read bitlines
    bitlines = {f"rbl{bit}": [] for bit in range(16)}
    for index, word in reads:
        edge = hazard_edge(index)
        for bit in range(16):
            if not word >> bit & 1:
                bitlines[f"rbl{bit}"] += pulse(edge + 0.8 * NS, edge + 5.8 * NS, 0, rest=1)
    if droops is None:
        droops = [("rbl5", 27 * NS, 29 * NS, 0.95), ("rbl8", 36 * NS, 38 * NS, 0.97),
                  ("rbl10", 32 * NS, 33 * NS, 0.6), ("rbl13", 24 * NS, 24.6 * NS, 0.6)]
    for line, start, end, level in droops:
        bitlines[line] += pulse(start, end, level, rest=1)

    # Q from the reads, then the clamp
    outputs = {}
    for bit in range(16):
        changes, level = [], 0
        for index, word in reads:
            if word >> bit & 1 != level:
                level = word >> bit & 1
                changes.append((hazard_edge(index) + 2 * NS, level))
        if level:
            changes.append((ISO_RISE + 0.5 * NS, 0))
        outputs[f"q{bit}"] = changes
    outputs.update(q_moves or {})

    # Both files on one time grid, as ngspice writes them
    lines = {"clk": clk, "vdd": [(0.0, HAZARD_SUPPLY)], "iso": signal(0, [(ISO_RISE, 1)])}
    lines |= {name: signal(0, sorted(changes), HAZARD_SUPPLY) for name, changes in events.items()}
    lines |= {name: signal(1, sorted(changes), HAZARD_SUPPLY) for name, changes in bitlines.items()}
    for name, changes in outputs.items():
        pins[name] = lines[name] = signal(0, sorted(changes))
    knots = [time for signals in (pins, lines) for knots in signals.values() for time, _ in knots]
    grid = np.unique(np.round(np.array([0.0, stop] + knots) / FEMTO) * FEMTO)
    grid = grid[grid <= stop]
    for name, signals in (("hazards.dat", pins), ("hazards_lines.dat", lines)):
        write(folder / name, ["time"] + list(signals), [grid] + [sample(knots, grid) for knots in signals.values()])


def hazard_cases(root):
    hazard_run(root / "hazards_clean")

    # The old row's WWL just after the next edge, and RWL3 in the cycle whose read READY refused
    hazard_run(root / "hazards_glitch_first", glitches=[
        ("wwl3", 15.1 * NS, 15.4 * NS, 0.15), ("rwl3", 46 * NS, 46.3 * NS, 0.12)])
    hazard_run(root / "hazards_glitch_last", glitches=[
        ("rwl9", 16 * NS, 16.3 * NS, 0.12), ("rwl3", 46 * NS, 46.3 * NS, 0.15)])

    # WWL6 never rises for its write, RWL6 stops at 0.8 VDD and a precharged column droops to 0.8 VDD
    hazard_run(root / "hazards_weak", selected={1: 0, 3: 0.8}, droops=[("rbl5", 27 * NS, 29 * NS, 0.8)])

    # q4 rises in the low phase after its read, q0 in a write, q1 in the refused read, and q9 is clamped
    # 2.5 ns after ISO
    hazard_run(root / "hazards_low_phase", q_moves={"q4": [(41 * NS, 1), (ISO_RISE + 0.5 * NS, 0)]})
    hazard_run(root / "hazards_write_phase", q_moves={"q0": [(17 * NS, 1), (ISO_RISE + 0.5 * NS, 0)]})
    hazard_run(root / "hazards_refused", q_moves={"q1": [(47 * NS, 1), (ISO_RISE + 0.5 * NS, 0)]})
    hazard_run(root / "hazards_late_clamp", q_moves={"q9": [(37 * NS, 1), (ISO_RISE + 2.5 * NS, 0)]})

    # q1 reads 0 after 0 and pulses high in the second read, and q0 dips before it falls there
    hazard_run(root / "hazards_read_pulse", q_moves={"q1": [(35.8 * NS, 1), (36.6 * NS, 0)]})
    hazard_run(root / "hazards_read_dip", q_moves={
        "q0": [(27 * NS, 1), (35.8 * NS, 0), (36.2 * NS, 1), (37 * NS, 0)]})


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    butterflies(root)
    write_cases(root)
    access_cases(root)
    memory_cases(root)
    wake_cases(root)
    hazard_cases(root)


if __name__ == "__main__":
    main(sys.argv)
