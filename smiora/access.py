"""Read access time from the clock's rising edge to Q."""

import argparse
import sys

from smiora.waves import DataError, crossings, fail, load, report, supply


def access_times(path, after, vdd):
    """Clock-to-Q time of every q bit on the first cycle rising at or after `after`."""
    waves = load(path, transient=True)
    time = waves.scale
    middle = vdd / 2

    clock = waves["clk"]
    rises = crossings(time, clock, middle, "rise")
    rises = rises[rises >= after]
    if not rises.size:
        raise DataError(f"{path}: no rising clk edge at or after {after * 1e9:.3f} ns")
    rise = rises[0]
    falls = crossings(time, clock, middle, "fall")
    falls = falls[falls > rise]
    if not falls.size:
        raise DataError(f"{path}: clk does not fall after its rise at {rise * 1e9:.3f} ns")
    fall = falls[0]

    outputs = waves.bus("q")
    if not outputs:
        raise DataError(f"{path}: no q columns")
    times = {}
    for bit, q in outputs.items():
        edges = crossings(time, q, middle)
        edges = edges[(edges > rise) & (edges < fall)]
        if edges.size != 1:
            raise DataError(
                f"{path}: q{bit} crosses {edges.size} times between clk rise at {rise * 1e9:.3f} ns "
                f"and fall at {fall * 1e9:.3f} ns, expected exactly once")
        times[bit] = edges[0] - rise
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.access", description=__doc__)
    parser.add_argument("file", help="wrdata table of time, clk and q0..q15")
    parser.add_argument("--after", type=float, required=True,
                        help="measure the first clk rise at or after this time (s)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = supply(args.vdd)
        times = access_times(args.file, args.after, vdd)
        worst = max(times, key=lambda bit: (times[bit], -bit))
        report({"tca_ns": times[worst] * 1e9, "tca_bit": worst})
    except DataError as error:
        return fail("smiora.access", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
