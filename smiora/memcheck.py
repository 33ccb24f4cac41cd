"""Replay the accesses of a macro transient against a reference memory."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from smiora.waves import DataError, crossings, fail, load, report, supply

SETUP = 0.1e-9
WIDTH = 16
ADDRESS_BITS = 4


@dataclass
class Access:
    """An access accepted at a rising clk edge."""
    index: int
    edge: float
    write: bool
    address: int
    word: int | None    # the data written, or the reference word of a read (None if never written)


def pins(waves):
    """CLK, EN, WE and READY, and the A, D and Q buses bit 0 first."""
    controls = {name: waves[name] for name in ("clk", "en", "we", "ready")}
    buses = {stem: waves.bits(stem, width) for stem, width in (("a", ADDRESS_BITS), ("d", WIDTH), ("q", WIDTH))}
    return controls, buses


def level(time, signal, when, middle):
    return bool(np.interp(when, time, signal) > middle)


def word(time, signals, when, middle):
    return sum(1 << bit for bit, signal in enumerate(signals) if level(time, signal, when, middle))


def replay(waves, controls, buses, vdd):
    """Rising clk edges and the accesses accepted at them, in order."""
    path = waves.path
    time = waves.scale
    middle = vdd / 2

    edges = crossings(time, controls["clk"], middle, "rise")
    if not edges.size:
        raise DataError(f"{path}: clk never rises")
    if edges[0] - SETUP < time[0]:
        raise DataError(f"{path}: first clk edge at {edges[0] * 1e9:.3f} ns leaves no sample before it")

    memory = {}
    accesses = []
    for index, edge in enumerate(edges):
        sample = edge - SETUP
        if not (level(time, controls["en"], sample, middle) and level(time, controls["ready"], sample, middle)):
            continue
        address = word(time, buses["a"], sample, middle)
        if level(time, controls["we"], sample, middle):
            memory[address] = word(time, buses["d"], sample, middle)
            accesses.append(Access(index, edge, True, address, memory[address]))
        else:
            accesses.append(Access(index, edge, False, address, memory.get(address)))
    return edges, accesses


def check(path, vdd, wake_reads=0):
    """Figures of the replay and one line for every wrong read.

    The first wake_reads reads check a write made at the first edge after wake-up. Their bits go to
    wake_write_bits and wake_write_read, apart from the main count.
    """
    waves = load(path, transient=True)
    controls, buses = pins(waves)
    edges, accesses = replay(waves, controls, buses, vdd)

    wrong = []
    reads = writes = correct = 0
    wake_correct = wake_read = 0
    for access in accesses:
        if access.write:
            writes += 1
            continue

        edge, address, expected = access.edge, access.address, access.word
        if access.index + 1 == len(edges):
            raise DataError(f"{path}: read at {edge * 1e9:.3f} ns is at the last clk edge, so Q is never sampled")
        got = word(waves.scale, buses["q"], edges[access.index + 1] - SETUP, vdd / 2)
        if expected is None:
            right = 0
        else:
            right = WIDTH - bin(expected ^ got).count("1")
        if wake_read < WIDTH * wake_reads:
            wake_read += WIDTH
            wake_correct += right
        else:
            reads += 1
            correct += right
        if right < WIDTH:
            shown = "unwritten" if expected is None else f"0x{expected:04x}"
            wrong.append(f"wrong read at {edge * 1e9:.3f} ns: address 0x{address:x}, "
                         f"expected {shown}, got 0x{got:04x}")

    if wake_read < WIDTH * wake_reads:
        raise DataError(f"{path}: {wake_read // WIDTH} reads, expected at least {wake_reads} after wake-up")
    figures = {"bits_correct": correct, "bits_read": WIDTH * reads, "reads": reads, "writes": writes}
    if wake_reads:
        figures |= {"wake_write_bits": wake_correct, "wake_write_read": wake_read}
    return figures, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.memcheck", description=__doc__)
    parser.add_argument("file", help="wrdata table of time, clk, en, we, ready, a0..a3, d0..d15, q0..q15")
    parser.add_argument("--wake-reads", type=int, default=0, metavar="COUNT",
                        help="count the first COUNT reads apart, as wake_write_bits")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        if args.wake_reads < 0:
            raise DataError(f"--wake-reads must not be negative, got {args.wake_reads}")
        vdd = supply(args.vdd)
        figures, wrong = check(args.file, vdd, args.wake_reads)
        report(figures)
        for line in wrong:
            print(line, file=sys.stderr)
    except DataError as error:
        return fail("smiora.memcheck", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
