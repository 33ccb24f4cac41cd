#!/usr/bin/env python3
"""Datasheet plots, each from the folder of one `signoff sim ... --out FOLDER` run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.patches import Rectangle

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from gen_benches import BITS, WAKE_WORD  # noqa: E402
from smiora.access import access_times  # noqa: E402
from smiora.butterfly import curve, squares  # noqa: E402
from smiora.wake import settle_times  # noqa: E402
from smiora.waves import DataError, crossings, load  # noqa: E402

LIMITS = ROOT / "signoff" / "smiora.limits.toml"
DPI = 100
LARGEST_KB = 120
BIN_MV = 16
HEADER = re.compile(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C(.*)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# Run folders

def runs(folder, bench):
    """Every run of one bench under a signoff sim --out folder, by name."""
    base = Path(folder) / "spec" / bench
    found = sorted(path for path in base.glob("*") if (path / "run.sp").is_file()) if base.is_dir() else []
    if not found:
        raise DataError(f"{base}: no runs of bench {bench}")
    return found


def only_run(folder, bench):
    found = runs(folder, bench)
    if len(found) != 1:
        raise DataError(f"{Path(folder) / 'spec' / bench}: {len(found)} runs, expected one")
    return found[0]


def conditions(run):
    """Corner, supply and temperature from the title line that signoff writes into each deck."""
    first = next(iter((run / "run.sp").read_text().splitlines()), "")
    match = HEADER.match(first)
    if not match:
        raise DataError(f"{run / 'run.sp'}: unexpected first line '{first}'")
    return match.group(1), float(match.group(2)), float(match.group(3))


def corner_text(run):
    corner, vdd, temp = conditions(run)
    return f"{corner.upper()} {vdd:g} V {temp:g} C"


def post_figures(run):
    """The name = number lines that the bench's post script printed; anything else fails."""
    path = run / "post.log"
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise DataError(f"{path}: line {number}: '{line}' is not a figure")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}: line {number}: '{match.group(2)}' is not a number") from None
    return values


def figure_of(run, name):
    values = post_figures(run)
    if name not in values or not np.isfinite(values[name]):
        raise DataError(f"{run / 'post.log'}: no finite {name}")
    return values[name]


def extracted(run):
    """Whether the run simulated the drawn array's extraction rather than its schematic."""
    path = run / "cells.spice"
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    return bool(re.search(r"^\* sm_array, extracted by Magic", path.read_text(), re.M))


def statistic(folder, row):
    """A row's figure and its 'where' text from the spec/values.csv that signoff sim leaves."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with open(path, newline="") as handle:
        found = [line for line in csv.DictReader(handle) if line.get("row") == row]
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} lines of row {row}, expected one")
    try:
        value = float(found[0]["value"])
    except (TypeError, ValueError):
        raise DataError(f"{path}: row {row}: '{found[0].get('value')}' is not a number") from None
    return value, found[0].get("where", "")


def limit(kind, name, bound):
    table = tomllib.loads(LIMITS.read_text())
    rows = [row for row in table.get(kind, []) if row.get("name", row.get("figure")) == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise DataError(f"{LIMITS}: no {bound} of {kind} {name}")
    return float(rows[0][bound])


def save(figure, out):
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    size = Path(out).stat().st_size // 1024
    if size > LARGEST_KB:
        raise DataError(f"{out}: {size} kB, over {LARGEST_KB} kB")
    print(f"wrote {out} ({size} kB)")


# Read and hold butterflies

def butterfly(folder, out):
    run = only_run(folder, "rnm")
    figure, axes = plt.subplots(1, 2, figsize=(9, 5.4), sharey=True, layout="constrained")
    for axis, mode, wordline in zip(axes, ("read", "hold"), ("RWL high", "RWL low")):
        qb_of_q = curve(run / f"{mode}_a.dat")
        q_of_qb = curve(run / f"{mode}_b.dat")
        upper, lower = squares(qb_of_q, q_of_qb)
        side, q, qb = min(upper, lower)
        axis.plot(qb_of_q[0], qb_of_q[1], color="tab:blue", label="QB against swept Q")
        axis.plot(q_of_qb[1], q_of_qb[0], color="tab:orange", label="Q against swept QB")
        axis.add_patch(Rectangle((q, qb), side, side, fill=False, color="tab:red", linewidth=1.5))
        axis.annotate(f"{side * 1e3:.1f} mV", (q + side / 2, qb + side / 2), ha="center", va="center",
                      color="tab:red")
        larger = max(upper, lower)[0]
        axis.set_title(f"{mode.capitalize()} ({wordline}): lobes {side * 1e3:.1f} and {larger * 1e3:.1f} mV",
                       fontsize=10)
        axis.set_xlabel("Q (V)")
        axis.set_aspect("equal", adjustable="datalim")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("QB (V)")
    axes[0].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Butterfly curves of the 9T cell, {corner_text(run)}, schematic, nominal sample (bench rnm)\n"
                    "largest square in the smaller lobe", fontsize=11)
    save(figure, out)


# Write margin over the mismatch samples

def write_margin(folder, out):
    samples = runs(folder, "wm")
    values = np.array([figure_of(run, "wm_mv") for run in samples])
    corner = {corner_text(run) for run in samples}
    if len(corner) != 1:
        raise DataError(f"{folder}: runs at more than one corner ({', '.join(sorted(corner))})")
    # The mean and sigma are signoff's own, over the same samples as the histogram
    mean, where = statistic(folder, "write_margin_mean")
    sigma, _ = statistic(folder, "write_margin_sigma")
    if f"of {values.size} samples" not in where:
        raise DataError(f"{folder}: values.csv has '{where}', but {values.size} sample runs were read")
    floor = limit("goal", "write_margin_6sigma_mv", "min")

    figure, axis = plt.subplots(figsize=(8, 4.6))
    # The deck resolves the flip in WWL steps of 16 mV, so narrower bins show a comb
    bins = np.arange(np.floor(values.min() / BIN_MV) * BIN_MV, values.max() + BIN_MV, BIN_MV)
    axis.hist(values, bins=bins, color="tab:blue", alpha=0.75, label=f"{values.size} samples, {BIN_MV:g} mV bins")
    for level, style, text in ((mean, "-", f"mean {mean:.1f} mV"),
                               (mean - 6 * sigma, "--", f"mean - 6 sigma {mean - 6 * sigma:.1f} mV"),
                               (floor, ":", f"limit {floor:g} mV")):
        axis.axvline(level, color="tab:red" if level == floor else "black", linestyle=style, label=text)
    axis.set_xlim(0, max(values.max(), mean + 4 * sigma) * 1.05)
    axis.set_xlabel("Write margin wm_mv (mV)")
    axis.set_ylabel("Samples")
    axis.legend(loc="upper left", fontsize=9)
    axis.grid(alpha=0.3)
    axis.set_title(f"Write margin, {corner.pop()}, schematic, {values.size} mismatch samples "
                   f"(bench wm), sigma {sigma:.1f} mV", fontsize=10)
    figure.tight_layout()
    save(figure, out)


# Read access against temperature

def access(folder, out):
    points = []
    corners = set()
    for run in runs(folder, "access"):
        corner, vdd, temp = conditions(run)
        corners.add(f"{corner.upper()} {vdd:g} V")
        points.append((temp, figure_of(run, "tca_ns"), extracted(run)))
    if len(corners) != 1:
        raise DataError(f"{folder}: runs at more than one corner ({', '.join(sorted(corners))})")
    if not all(point[2] for point in points):
        raise DataError(f"{folder}: some runs simulated the array's schematic, not its extraction")
    points.sort()
    temps = np.array([point[0] for point in points])
    times = np.array([point[1] for point in points])
    ceiling = limit("spec", "access", "max")
    stretch = limit("spec", "access_stretch", "max")

    figure, axis = plt.subplots(figsize=(8, 4.6))
    axis.plot(temps, times, "o-", color="tab:blue", label="clock to Q, slowest bit")
    for temp, time in zip(temps, times):
        axis.annotate(f"{time:.3f}", (temp, time), textcoords="offset points", xytext=(0, 8), ha="center")
    axis.axhline(ceiling, color="tab:red", label=f"limit {ceiling:g} ns")
    axis.axhline(stretch, color="tab:orange", linestyle="--", label=f"stretch {stretch:g} ns")
    axis.set_ylim(0, ceiling * 1.1)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Read access tca_ns (ns)")
    axis.legend(loc="lower right", fontsize=9)
    axis.grid(alpha=0.3)
    axis.set_title(f"Read access against temperature, {corners.pop()}, extracted array (bench access)")
    figure.tight_layout()
    save(figure, out)


# Waveforms of the whole macro

def stacked(panels, time, title, width=9, height=8):
    figure, axes = plt.subplots(len(panels), 1, figsize=(width, height), sharex=True)
    for axis, (label, traces) in zip(axes, panels):
        for name, values, style in traces:
            axis.plot(time * 1e9, values, label=name, **style)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        if len(traces) > 1 and all(name for name, _, _ in traces):
            axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8, frameon=False)
    axes[-1].set_xlabel("Time (ns)")
    figure.suptitle(title, fontsize=11)
    return figure, axes


def mark_edges(axes, time, clock, vdd, labels):
    """A line at each rising CLK edge with the operation it samples written on the top panel."""
    rises = crossings(time, clock, vdd / 2, "rise")
    if len(rises) < len(labels):
        raise DataError(f"{len(rises)} rising CLK edges, expected at least {len(labels)}")
    for rise, text in zip(rises, labels):
        for axis in axes:
            axis.axvline(rise * 1e9, color="grey", linewidth=0.6, linestyle=":")
        if text:
            axes[0].annotate(text, (rise * 1e9, 1.02), xycoords=("data", "axes fraction"), fontsize=8)
    return rises


def column(waves, stem):
    """The one saved column whose short name is stem followed by a number, and that number."""
    found = waves.bus(stem)
    if len(found) != 1:
        raise DataError(f"{waves.path}: {len(found)} columns {stem}N, expected one")
    (index, values), = found.items()
    return index, values


def waves(folder, out):
    run = only_run(folder, "waves")
    if not extracted(run):
        raise DataError(f"{run}: the array was simulated as its schematic, not its extraction")
    table = load(run / "waves.dat", transient=True)
    time, vdd = table.scale, table["vdrive"][0]
    bit, q = column(table, "q")
    row, wwl = column(table, "wwl")
    rwl = table.bus("rwl")
    if row not in rwl or len(rwl) != 2:
        raise DataError(f"{table.path}: expected RWL of the written row and of one other row")
    other = next(index for index in rwl if index != row)
    cell = table[f"xcell_{row}_{bit}_q"]
    thin = {"linewidth": 1.0}

    panels = [
        ("CLK (V)", [("CLK", table["clk"], thin)]),
        ("Wordlines (V)", [(f"WWL{row}", wwl, thin), (f"RWL{row}", rwl[row], thin),
                           (f"RWL{other}", rwl[other], {"linewidth": 1.0, "linestyle": "--"})]),
        ("Write (V)", [(f"WBL{bit}", table[f"wbl{bit}"], thin), (f"VDDCELL{row}", table[f"vddcell{row}"], thin),
                       (f"cell {row},{bit} Q", cell, thin)]),
        ("Read (V)", [(f"RBL{bit}", table[f"rbl{bit}"], thin), (f"SO{bit}", table[f"so{bit}"], thin)]),
        (f"Q{bit} (V)", [(f"Q{bit}", q, thin)]),
    ]
    title = (f"Write and read of the whole macro, {corner_text(run)}, extracted array (record waves)\n"
             f"write row {row}, read it back, read row {other} holding the inverse; bit {bit} shown")
    figure, axes = stacked(panels, time, title)
    rises = mark_edges(axes, time, table["clk"], vdd, ["", "", f"write {row}", f"read {row}", f"read {other}"])

    # Clock to Q of the plotted bit at both reads, by the access bench's own measurement
    for rise in rises[3:5]:
        delay = access_times(table.path, rise - 0.5e-9, vdd)[bit]
        axes[-1].annotate(f"CLK to Q {delay * 1e9:.2f} ns", ((rise + delay) * 1e9, vdd / 2), xytext=(6, 0),
                          textcoords="offset points", fontsize=8, va="center")
    axes[0].set_xlim(rises[2] * 1e9 - 2, time[-1] * 1e9)
    figure.tight_layout()
    save(figure, out)


def wake(folder, out):
    run = only_run(folder, "wake_waves")
    if not extracted(run):
        raise DataError(f"{run}: the array was simulated as its schematic, not its extraction")
    path = run / "wake_waves.dat"
    table = load(path, transient=True)
    time, vdd = table.scale, table["vdrive"][0]
    release, settled = settle_times(path, WAKE_WORD, vdd)
    last = max(settled.values())
    thin = {"linewidth": 1.0}
    dashed = {"linewidth": 1.0, "linestyle": "--"}

    q_traces = [(None, values, {"linewidth": 0.8, "color": "tab:green" if WAKE_WORD >> index & 1 else "tab:purple"})
                for index, values in enumerate(table.bits("q", BITS))]
    panels = [
        ("CLK, SLEEP (V)", [("CLK", table["clk"], thin), ("SLEEP", table["sleep"], thin)]),
        ("READY, ASLEEP (V)", [("READY", table["ready"], thin), ("ASLEEP", table["asleep"], dashed)]),
        ("ISO, HDR_OFF (V)", [("ISO", table["iso"], thin), ("HDR_OFF", table["hdr_off"], dashed)]),
        ("Supplies (V)", [("VDD", table["vdd"], thin), ("VDDP", table["vddp"], thin)]),
        ("Q (V)", q_traces),
    ]
    cycles = figure_of(run, "cycles")
    title = (f"Wake-up from power-down with VDDP discharged, {corner_text(run)}, extracted array "
             f"(record wake_waves)\nSLEEP falls at {release * 1e9:.2f} ns, Q reads 0x{WAKE_WORD:04X} "
             f"from {last * 1e9:.2f} ns: {cycles:.3f} cycles")
    figure, axes = stacked(panels, time, title, height=8.5)
    mark_edges(axes, time, table["clk"], vdd, ["", "", "", "read 9"])
    for axis in axes:
        axis.axvline(release * 1e9, color="black", linewidth=0.8)
        axis.axvline(last * 1e9, color="black", linewidth=0.8, linestyle="--")
    axes[-1].legend(handles=[plt.Line2D([], [], color="tab:green", label="Q bits reading 1"),
                             plt.Line2D([], [], color="tab:purple", label="Q bits reading 0")],
                    loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8, frameon=False)
    figure.tight_layout()
    save(figure, out)


PLOTS = {"butterfly": butterfly, "wm": write_margin, "access": access, "waves": waves, "wake": wake}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](args.folder, args.out)
    except (DataError, OSError) as error:
        print(f"plots.py {args.plot}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
