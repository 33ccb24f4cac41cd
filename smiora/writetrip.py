"""Write margins of writing 0 and writing 1 against the wordline level the boost delivers."""

import argparse
import os
import sys

import numpy as np

from smiora.waves import DataError, fail, load, report

PLATEAU_END = 0.9
FALL_GUARD = 0.1e-9     # seconds kept clear of the falling edge


def flip_point(path, starts_high):
    """WWL where q - qb first changes sign, interpolated."""
    waves = load(path, transient=False)
    sweep = waves.scale
    difference = waves["q"] - waves["qb"]

    if sweep[-1] < sweep[0]:
        raise DataError(f"{path}: sweep '{waves.names[0]}' should rise")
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


def delivered(path):
    """Lowest WWL from its first peak to 0.1 ns before it first drops below 90 % of that peak."""
    waves = load(path, transient=True)
    wwl = waves["wwl"]
    peak = wwl.max()

    if peak == wwl.min():
        raise DataError(f"{path}: WWL is flat, no pulse")
    if peak <= 0:
        raise DataError(f"{path}: WWL never rises above 0 V")
    if wwl[0] >= PLATEAU_END * peak:
        raise DataError(f"{path}: WWL starts on its plateau, no rising edge")

    top = int(np.argmax(wwl == peak))
    below = np.nonzero(wwl[top:] < PLATEAU_END * peak)[0]
    if not below.size:
        raise DataError(f"{path}: WWL never falls below 90 % of its peak, no pulse")
    # The samples on the falling edge above 90 % are not the plateau.
    time = waves.scale
    end = top + below[0]
    kept = (time >= time[top]) & (time <= time[end] - FALL_GUARD)
    if not kept.any():
        raise DataError(f"{path}: WWL falls within 0.1 ns of its peak, no plateau")
    return wwl[kept].min()


def margins(directory):
    flip0 = flip_point(os.path.join(directory, "write0.dat"), starts_high=True)
    flip1 = flip_point(os.path.join(directory, "write1.dat"), starts_high=False)
    wordline = delivered(os.path.join(directory, "boost.dat"))
    return wordline - flip0, wordline - flip1, wordline


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.writetrip", description=__doc__)
    parser.add_argument("directory", help="folder with write0.dat, write1.dat and boost.dat")
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.directory):
            raise DataError(f"{args.directory}: no such folder")
        write0, write1, wordline = margins(args.directory)
        report({
            "wm0_mv": 1000 * write0,
            "wm1_mv": 1000 * write1,
            "wm_mv": 1000 * min(write0, write1),
            "wwl_delivered_mv": 1000 * wordline,
        })
    except DataError as error:
        return fail("smiora.writetrip", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
