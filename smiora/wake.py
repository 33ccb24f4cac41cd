"""Wake-up time from SLEEP's last fall to the last Q bit settling at its expected level."""

import argparse
import sys

import numpy as np

from smiora.waves import DataError, crossings, fail, load, report, supply

WIDTH = 16


def word(text):
    try:
        value = int(text, 16)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a hex word") from None
    if not 0 < value < 1 << WIDTH:
        raise argparse.ArgumentTypeError(f"'{text}' must be a nonzero {WIDTH}-bit word")
    return value


def settle_times(path, expect, vdd):
    """Release time t0 and, for every bit, the time from which it stays right."""
    waves = load(path, transient=True)
    time = waves.scale
    middle = vdd / 2

    # A request raised again after a fall is no wake-up, so only the fall that stays low counts
    sleep = waves["sleep"]
    falls = crossings(time, sleep, middle, "fall")
    if not falls.size:
        raise DataError(f"{path}: sleep never falls")
    if sleep[-1] >= middle:
        raise DataError(f"{path}: sleep is high at the end")
    release = falls[-1]

    outputs = waves.bus("q")
    missing = [f"q{bit}" for bit in range(WIDTH) if bit not in outputs]
    if missing:
        raise DataError(f"{path}: no vector {', '.join(missing)}")

    settled = {}
    for bit in range(WIDTH):
        q = outputs[bit]
        high = bool(expect >> bit & 1)
        if (q[-1] > middle) != high:
            raise DataError(f"{path}: q{bit} ends {'low' if high else 'high'}, expected {int(high)}")
        edges = crossings(time, q, middle)
        edges = edges[edges > release]
        settled[bit] = edges[-1] if edges.size else release
    return release, settled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.wake", description=__doc__)
    parser.add_argument("file", help="wrdata table of time, sleep and q0..q15")
    parser.add_argument("--expect", type=word, required=True, help="word read after wake-up, in hex")
    parser.add_argument("--period", type=float, default=10e-9, help="clock period in seconds")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        if not np.isfinite(args.period) or args.period <= 0:
            raise DataError(f"period must be positive, got {args.period}")
        vdd = supply(args.vdd)
        release, settled = settle_times(args.file, args.expect, vdd)
        last = max(settled.values()) - release
        report({"cycles": last / args.period, "wake_ns": last * 1e9})
    except DataError as error:
        return fail("smiora.wake", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
