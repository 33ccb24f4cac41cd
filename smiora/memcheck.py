"""Replay the accesses of a macro transient against a reference memory."""

import argparse
import sys

import numpy as np

from smiora.waves import DataError, crossings, fail, load, report, supply

SETUP = 0.1e-9
WIDTH = 16
ADDRESS_BITS = 4


def _word(values):
    return sum(1 << bit for bit, value in enumerate(values) if value)


def check(path, vdd):
    """Figures of the replay and one line for every wrong read."""
    waves = load(path, transient=True)
    time = waves.scale
    middle = vdd / 2

    # Vectors
    controls = {name: waves[name] for name in ("clk", "en", "we", "ready")}
    buses = {}
    for stem, width in (("a", ADDRESS_BITS), ("d", WIDTH), ("q", WIDTH)):
        columns = waves.bus(stem)
        missing = [f"{stem}{bit}" for bit in range(width) if bit not in columns]
        if missing:
            raise DataError(f"{path}: no vector {', '.join(missing)}")
        buses[stem] = [columns[bit] for bit in range(width)]

    edges = crossings(time, controls["clk"], middle, "rise")
    if not edges.size:
        raise DataError(f"{path}: clk never rises")
    if edges[0] - SETUP < time[0]:
        raise DataError(f"{path}: first clk edge at {edges[0] * 1e9:.3f} ns leaves no sample before it")

    def level(signal, when):
        return bool(np.interp(when, time, signal) > middle)

    def word(stem, when):
        return _word(level(signal, when) for signal in buses[stem])

    # Replay
    memory = {}
    wrong = []
    reads = writes = correct = 0
    for index, edge in enumerate(edges):
        sample = edge - SETUP
        if not (level(controls["en"], sample) and level(controls["ready"], sample)):
            continue
        address = word("a", sample)
        if level(controls["we"], sample):
            memory[address] = word("d", sample)
            writes += 1
            continue

        if index + 1 == len(edges):
            raise DataError(f"{path}: read at {edge * 1e9:.3f} ns is at the last clk edge, so Q is never sampled")
        got = word("q", edges[index + 1] - SETUP)
        expected = memory.get(address)
        reads += 1
        if expected is None:
            right = 0
        else:
            right = WIDTH - bin(expected ^ got).count("1")
        correct += right
        if right < WIDTH:
            shown = "unwritten" if expected is None else f"0x{expected:04x}"
            wrong.append(f"wrong read at {edge * 1e9:.3f} ns: address 0x{address:x}, "
                         f"expected {shown}, got 0x{got:04x}")

    figures = {"bits_correct": correct, "bits_read": WIDTH * reads, "reads": reads, "writes": writes}
    return figures, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.memcheck", description=__doc__)
    parser.add_argument("file", help="wrdata table of time, clk, en, we, ready, a0..a3, d0..d15, q0..q15")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = supply(args.vdd)
        figures, wrong = check(args.file, vdd)
        report(figures)
        for line in wrong:
            print(line, file=sys.stderr)
    except DataError as error:
        return fail("smiora.memcheck", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
