"""Write margins of writing 0 and writing 1 against the wordline level the boost delivers."""

import argparse
import os
import sys

import numpy as np

from smiora.waves import DataError, crossings, fail, load, report

PLATEAU = 0.9           # fraction of the peak that counts as already up
ARRIVED = 0.99          # fraction of the peak where WWL has reached its plateau and the window opens
RELEASED = 0.5          # fraction of the peak that WWL is down to once released
FALL_GUARD = 0.1e-9     # seconds kept clear of the enable's half level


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
    """Lowest WWL from where it first reaches 99 % of its peak to 0.1 ns before WREN next falls
    through half its high level.

    A plateau that still creeps up until the enable falls has its peak at the end of the pulse,
    so the window opens where WWL arrives within 1 % of the peak, not at the peak itself."""
    waves = load(path, transient=True)
    time = waves.scale
    wwl = waves["wwl"]
    wren = waves["wren"]
    peak = wwl.max()

    # wordline
    if peak == wwl.min():
        raise DataError(f"{path}: WWL is flat, no pulse")
    if peak <= 0:
        raise DataError(f"{path}: WWL never rises above 0 V")
    if wwl[0] >= PLATEAU * peak:
        raise DataError(f"{path}: WWL starts on its plateau, no rising edge")

    # enable's fall after the peak
    high = wren.max()
    if high <= 0:
        raise DataError(f"{path}: WREN never rises above 0 V, no enable pulse")
    arrived = ARRIVED * peak
    start = crossings(time, wwl, arrived, edge="rise")[0]
    falls = crossings(time, wren, high / 2, edge="fall")
    if falls.size and falls[0] <= start:
        raise DataError(f"{path}: WREN falls before WWL reaches its plateau")
    if np.interp(start, time, wren) < high / 2:
        raise DataError(f"{path}: WREN is low as WWL reaches its plateau")
    if not falls.size:
        raise DataError(f"{path}: WREN never falls after WWL reaches its plateau")

    # WREN also switches the boost, so the boosted rail starts to collapse as soon as WREN
    # starts to fall, about 45 ps ahead of its half level in the nominal wm run at sf. The
    # window stops 0.1 ns short of the half level, and WWL is taken at its end as well as at
    # the samples.
    fall = falls[0]
    end = fall - FALL_GUARD
    if end < start:
        raise DataError(f"{path}: WREN falls within 0.1 ns of WWL reaching its plateau, no plateau")
    inside = (time >= start) & (time < end)
    window = np.append(wwl[inside], np.interp(end, time, wwl))
    if window.min() < RELEASED * peak:
        raise DataError(f"{path}: WWL falls before WREN does, no plateau")
    if wwl[time > fall].min(initial=peak) >= RELEASED * peak:
        raise DataError(f"{path}: WWL never falls below half its peak after WREN falls, no pulse")
    return window.min()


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
