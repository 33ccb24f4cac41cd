"""Static write-trip margins of writing 0 and writing 1."""

import argparse
import os
import sys

import numpy as np

from smiora.waves import DataError, fail, load, report, supply

WORDLINE = 0.95


def flip_point(path, falling_sweep, starts_high):
    """Sweep value where q - qb first changes sign, interpolated."""
    waves = load(path, transient=False)
    sweep = waves.scale
    difference = waves["q"] - waves["qb"]

    if falling_sweep != (sweep[-1] < sweep[0]):
        expected = "fall" if falling_sweep else "rise"
        raise DataError(f"{path}: sweep '{waves.names[0]}' should {expected}")
    if difference[0] == 0 or (difference[0] > 0) != starts_high:
        state = "high" if starts_high else "low"
        raise DataError(f"{path}: cell does not start with Q {state}")

    changed = np.nonzero(np.sign(difference) != np.sign(difference[0]))[0]
    if not changed.size:
        raise DataError(f"{path}: the cell never flips within the sweep")
    stop = changed[0]
    start = stop - 1
    share = difference[start] / (difference[start] - difference[stop])
    return sweep[start] + share * (sweep[stop] - sweep[start])


def margins(directory, vdd):
    flip0 = flip_point(os.path.join(directory, "write0.dat"), falling_sweep=True, starts_high=True)
    flip1 = flip_point(os.path.join(directory, "write1.dat"), falling_sweep=False, starts_high=False)
    return flip0 - 0.0, WORDLINE * vdd - flip1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.writetrip", description=__doc__)
    parser.add_argument("directory", help="folder with write0.dat and write1.dat")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = supply(args.vdd)
        if not os.path.isdir(args.directory):
            raise DataError(f"{args.directory}: no such folder")
        write0, write1 = margins(args.directory, vdd)
        report({
            "wm0_mv": 1000 * write0,
            "wm1_mv": 1000 * write1,
            "wm_mv": 1000 * min(write0, write1),
        })
    except DataError as error:
        return fail("smiora.writetrip", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
