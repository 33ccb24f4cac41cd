"""Wordline, read bitline and Q hazards of a whole-macro run, replayed against the reference memory."""

import argparse
import sys
from pathlib import Path

import numpy as np

from smiora.memcheck import WIDTH, pins, replay
from smiora.waves import DataError, crossings, fail, load, report, supply

ROWS = 16
SELECTED = 0.9
CLAMP_WINDOW = 2e-9
SAME_TIME = 10e-12


def window(time, values, start, stop):
    """Samples of values in [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate(([ends[0]], values[inside], [ends[1]]))


def span(waves):
    return f"{waves.scale[0] * 1e9:.3f} to {waves.scale[-1] * 1e9:.3f} ns"


def measure(folder, vdd, stem="hazards"):
    """Figures of the run, a line for every fault and the places of the worst wordline and bitline."""
    folder = Path(folder)
    macro = load(folder / f"{stem}.dat", transient=True)
    lines = load(folder / f"{stem}_lines.dat", transient=True)
    middle = vdd / 2

    # Vectors
    controls, buses = pins(macro)
    supply_node = lines["vdd"]
    iso = lines["iso"]
    wordlines = {f"rwl{row}": line for row, line in enumerate(lines.bits("rwl", ROWS))}
    wordlines |= {f"wwl{row}": line for row, line in enumerate(lines.bits("wwl", ROWS))}
    bitlines = lines.bits("rbl", WIDTH)
    outputs = lines.bits("q", WIDTH)

    # Same run
    if not (np.isclose(macro.scale[0], lines.scale[0], rtol=0, atol=SAME_TIME)
            and np.isclose(macro.scale[-1], lines.scale[-1], rtol=0, atol=SAME_TIME)):
        raise DataError(f"{macro.path} spans {span(macro)} but {lines.path} spans {span(lines)}")
    time = lines.scale
    if np.min(supply_node) < middle:
        where = time[np.argmin(supply_node)]
        raise DataError(f"{lines.path}: vdd is {np.min(supply_node):.4g} V at {where * 1e9:.3f} ns, "
                        f"below half of {vdd:g} V")

    # Accesses
    edges, accesses = replay(macro, controls, buses, vdd)
    if not accesses:
        raise DataError(f"{macro.path}: no access is accepted")
    rises = crossings(time, lines["clk"], middle, "rise")
    if rises.size != edges.size or np.any(np.abs(rises - edges) > SAME_TIME):
        raise DataError(f"clk of {lines.path} rises {rises.size} times, clk of {macro.path} {edges.size} times, "
                        "or at other instants")
    falls = crossings(macro.scale, controls["clk"], middle, "fall")
    ends = np.append(edges[1:], time[-1])
    accepted = {access.index: access for access in accesses}

    high_phases = {}
    for access in accesses:
        after = falls[(falls > access.edge) & (falls < ends[access.index])]
        if not after.size:
            raise DataError(f"{macro.path}: access at {access.edge * 1e9:.3f} ns has no falling clk edge "
                            "before the next rising edge or the end")
        high_phases[access.index] = (access.edge, after[0])

    notes = []

    # Wordlines
    worst_peak, worst_line, worst_edge = -np.inf, None, None
    missing = 0
    for index, edge in enumerate(edges):
        ratios = {name: window(time, line, edge, ends[index]) / window(time, supply_node, edge, ends[index])
                  for name, line in wordlines.items()}
        access = accepted.get(index)
        selected = None
        if access is not None:
            selected = f"{'wwl' if access.write else 'rwl'}{access.address}"
            if not np.max(ratios[selected]) > SELECTED:
                missing += 1
                notes.append(f"{selected} selected at {edge * 1e9:.3f} ns peaks at "
                              f"{np.max(ratios[selected]):.3g} VDD")
        for name, ratio in ratios.items():
            if name != selected and np.max(ratio) > worst_peak:
                worst_peak, worst_line, worst_edge = np.max(ratio), name, edge

    # Read bitlines
    lowest, lowest_at = np.inf, None
    for access in accesses:
        if access.write or access.word is None:
            continue
        rise, fall = high_phases[access.index]
        for bit in range(WIDTH):
            if access.word >> bit & 1:
                ratio = np.min(window(time, bitlines[bit], rise, fall) / window(time, supply_node, rise, fall))
                if ratio < lowest:
                    lowest, lowest_at = ratio, f"rbl{bit} in the read at {rise * 1e9:.3f} ns"
    if lowest_at is None:
        raise DataError(f"{macro.path}: no accepted read of a written word with a 1 in it")

    # Q crossings outside a read and the clamp, and pulses inside a read: two crossings in one high
    # phase, as when the Q latch opens on a sense output that has not tripped yet and the bit falls back
    reads = [high_phases[access.index] for access in accesses if not access.write]
    allowed = reads + [(rise, rise + CLAMP_WINDOW) for rise in crossings(time, iso, middle, "rise")]
    stray = pulses = 0
    for bit, q in enumerate(outputs):
        edges_of_q = crossings(time, q, middle)
        for when in edges_of_q:
            if not any(start <= when <= stop for start, stop in allowed):
                stray += 1
                notes.append(f"q{bit} crosses at {when * 1e9:.3f} ns, outside a read and the clamp")
        for start, stop in reads:
            inside = int(np.count_nonzero((edges_of_q >= start) & (edges_of_q <= stop)))
            if inside >= 2:
                pulses += inside // 2
                notes.append(f"q{bit} pulses in the read at {start * 1e9:.3f} ns")

    notes.append(f"worst unselected wordline: {worst_line} in the cycle at {worst_edge * 1e9:.3f} ns")
    notes.append(f"lowest precharged bitline: {lowest_at}")
    figures = {
        "wl_unselected_peak_ratio": float(worst_peak),
        "wl_selected_missing": missing,
        "rbl_high_min_ratio": float(lowest),
        "q_stray_crossings": stray,
        "q_read_pulses": pulses,
        "cycles_checked": int(edges.size),
    }
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.hazards", description=__doc__)
    parser.add_argument("folder", help="run folder holding STEM.dat and STEM_lines.dat")
    parser.add_argument("--stem", default="hazards", help="the bench's name, the files' stem (default: hazards)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = supply(args.vdd)
        figures, notes = measure(args.folder, vdd, args.stem)
        report(figures)
        for line in notes:
            print(line, file=sys.stderr)
    except DataError as error:
        return fail("smiora.hazards", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
