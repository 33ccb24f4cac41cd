"""Read and hold static noise margins from butterfly curves."""

import argparse
import os
import sys

import numpy as np

from smiora.waves import DataError, fail, load, report

ROOT2 = np.sqrt(2.0)


def curve(path):
    waves = load(path, transient=False)
    if waves.table.shape[1] != 2:
        raise DataError(f"{path}: {waves.table.shape[1]} columns, expected the sweep and one output")
    return waves.scale, waves.table[:, 1]


def _rotated(x, y, path):
    """Curve as u (along the diagonal) against increasing v (across it)."""
    u = (x + y) / ROOT2
    v = (y - x) / ROOT2
    step = np.diff(v)
    if np.all(step < 0):
        return u[::-1], v[::-1]
    if np.all(step > 0):
        return u, v
    raise DataError(f"{path}: curve is not monotonic along the 45 degree axis")


def squares(qb_of_q, q_of_qb, names=("curve a", "curve b")):
    """Largest square in the upper-left (Q low) and lower-right (Q high) lobes.

    qb_of_q is (Q, QB) with Q swept, q_of_qb is (QB, Q) with QB swept. Each lobe
    gives (side, q, qb), where (q, qb) is the square's lower-left corner. A lobe
    that is missing gives a negative side.
    """
    q_a, qb_a = qb_of_q
    qb_b, q_b = q_of_qb
    u_a, v_a = _rotated(np.asarray(q_a), np.asarray(qb_a), names[0])
    u_b, v_b = _rotated(np.asarray(q_b), np.asarray(qb_b), names[1])

    low = max(v_a[0], v_b[0])
    high = min(v_a[-1], v_b[-1])
    if not low < high:
        raise DataError(f"{names[0]} and {names[1]} do not overlap")

    if not low < 0 < high:
        raise DataError(f"{names[0]} and {names[1]} do not reach both sides of the diagonal")

    # Both curves are piecewise linear in v, so the gap is exact on the union of their knots
    grid = np.union1d(v_a, v_b)
    grid = np.union1d(grid[(grid >= low) & (grid <= high)], [low, 0.0, high])
    along_a = np.interp(grid, v_a, u_a)
    along_b = np.interp(grid, v_b, u_b)
    gap = along_a - along_b

    # We split the lobes at the diagonal because a monostable pair has no middle crossing.
    # The short tails beyond each stable point then stay out of the other lobe, so a
    # missing lobe comes out negative.
    upper_side = np.flatnonzero(grid >= 0)
    top = upper_side[np.argmax(gap[upper_side])]
    lower_side = np.flatnonzero(grid <= 0)
    bottom = lower_side[np.argmin(gap[lower_side])]

    # The square's diagonal lies along u, with its lower-left corner on curve b in the upper lobe
    # and on curve a in the lower one, so corner + (side, side) is the point on the other curve.
    def square(index, side, corner_u):
        v = grid[index]
        return side, (corner_u - v) / ROOT2, (corner_u + v) / ROOT2

    upper = square(top, gap[top] / ROOT2, along_b[top])
    lower = square(bottom, -gap[bottom] / ROOT2, along_a[bottom])
    return upper, lower


def margins(qb_of_q, q_of_qb, names=("curve a", "curve b")):
    """Sides of the largest squares in the upper-left (Q low) and lower-right (Q high) lobes."""
    upper, lower = squares(qb_of_q, q_of_qb, names)
    return upper[0], lower[0]


def margin(directory, mode):
    a = os.path.join(directory, f"{mode}_a.dat")
    b = os.path.join(directory, f"{mode}_b.dat")
    upper, lower = margins(curve(a), curve(b), names=(a, b))
    return min(upper, lower)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.butterfly", description=__doc__)
    parser.add_argument("directory", help="folder with read_a, read_b, hold_a and hold_b .dat")
    parser.add_argument("--hold", action="store_true", help="hold curves alone, as a cell asleep has no read")
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.directory):
            raise DataError(f"{args.directory}: no such folder")
        hold = margin(args.directory, "hold")
        if args.hold:
            report({"hnm_mv": 1000 * hold})
        else:
            read = margin(args.directory, "read")
            report({"rnm_mv": 1000 * read, "hnm_mv": 1000 * hold})
    except DataError as error:
        return fail("smiora.butterfly", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
