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

def write_sweep(path, sweep, flip, falling):
    """Q and QB around a flip at the given sweep value, mirrored so that q - qb = 0 there."""
    toward = (flip - sweep) if falling else (sweep - flip)
    q = VDD / 2 * (1 - np.tanh(toward / 0.01)) if falling else VDD / 2 * (1 + np.tanh(toward / 0.01))
    write(path, ["v-sweep", "v(xcell.q)", "v(xcell.qb)"], [sweep, q, VDD - q])


def write_pair(folder, flip0, flip1):
    wordline = round(0.95 * VDD, 6)
    write_sweep(folder / "write0.dat", np.round(np.arange(wordline, -0.1 - 1e-9, -0.02), 6), flip0, True)
    write_sweep(folder / "write1.dat", np.round(np.arange(0, 1.3 + 1e-9, 0.02), 6), flip1, False)


def write_cases(root):
    base = root / "write"
    write_pair(base / "known", 0.23, 0.98)
    write_pair(base / "write0_smaller", 0.12, 0.90)
    write_pair(base / "late", 0.23, 1.2)
    write_pair(base / "no_flip", -0.5, 0.98)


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


def wake_trace(path, changes):
    """Q is low while asleep except q8. Bits named in changes move as given, other set bits rise at 32 ns."""
    stop = 40 * NS
    signals = {"v(sleep)": signal(1, [(20 * NS, 0)])}
    for bit in range(16):
        if bit in changes:
            knots = signal(0, changes[bit])
        elif bit == 8:
            knots = signal(1, [])
        elif WAKE_WORD >> bit & 1:
            knots = signal(0, [(32 * NS, 1)])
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


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    butterflies(root)
    write_cases(root)
    access_cases(root)
    memory_cases(root)
    wake_cases(root)


if __name__ == "__main__":
    main(sys.argv)
