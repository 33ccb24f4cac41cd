"""Reading ngspice wrdata tables and finding threshold crossings."""

import math
import os
import re
import sys

import numpy as np


class DataError(Exception):
    """An input that can't give a figure."""


_WRAPPER = re.compile(r"^v\((.+)\)$")


def normalise(name):
    name = name.strip().lower()
    match = _WRAPPER.match(name)
    return match.group(1) if match else name


def short(name):
    return name.rsplit(".", 1)[-1]


class Waves:
    def __init__(self, path, names, table):
        self.path = str(path)
        self.names = names
        self.table = table

    @property
    def scale(self):
        return self.table[:, 0]

    def _find(self, name):
        key = normalise(name)
        if key in self.names:
            return self.names.index(key)
        hits = [i for i, full in enumerate(self.names) if short(full) == key]
        if len(hits) == 1:
            return hits[0]
        if not hits:
            raise DataError(f"{self.path}: no vector '{key}' (columns: {' '.join(self.names)})")
        raise DataError(f"{self.path}: '{key}' is ambiguous ({' '.join(self.names[i] for i in hits)})")

    def __getitem__(self, name):
        return self.table[:, self._find(name)]

    def bus(self, stem):
        """Columns named stem0, stem1, ... by bit number."""
        pattern = re.compile(re.escape(stem) + r"(\d+)$")
        bits = {}
        for index, full in enumerate(self.names[1:], start=1):
            match = pattern.match(short(full))
            if not match:
                continue
            bit = int(match.group(1))
            if bit in bits:
                raise DataError(f"{self.path}: two columns for {stem}{bit}")
            bits[bit] = self.table[:, index]
        return dict(sorted(bits.items()))

    def bits(self, stem, width):
        """Columns stem0 up to the given width, bit 0 first, every one of them required."""
        columns = self.bus(stem)
        missing = [f"{stem}{bit}" for bit in range(width) if bit not in columns]
        if missing:
            raise DataError(f"{self.path}: no vector {', '.join(missing)}")
        return [columns[bit] for bit in range(width)]


def load(path, transient):
    """Read one wrdata file written with wr_singlescale and wr_vecnames."""
    path = str(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: can't read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise DataError(f"{path}: empty file")

    # header
    header_line, header = lines[0]
    if _is_number(header[0]):
        raise DataError(f"{path}: line {header_line}: no header of vector names (set wr_vecnames)")
    names = [normalise(name) for name in header]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated vector names in the header")
    if len(names) < 2:
        raise DataError(f"{path}: header names no vector after the scale")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise DataError(f"{path}: line {number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}: line {number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} data rows, at least 2 needed")
    table = np.array(rows)

    # scale
    step = np.diff(table[:, 0])
    if transient:
        if names[0] != "time":
            raise DataError(f"{path}: scale is '{names[0]}', expected time")
        if not np.all(step > 0):
            where = int(np.argmax(step <= 0))
            raise DataError(f"{path}: time does not increase after row {where + 1}")
    elif not (np.all(step > 0) or np.all(step < 0)):
        raise DataError(f"{path}: sweep '{names[0]}' is not monotonic")

    return Waves(path, names, table)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(x, y, level, edge="both"):
    """Positions where y crosses level, interpolated linearly, in row order."""
    above = np.asarray(y) >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    if edge == "rise":
        hits = rise
    elif edge == "fall":
        hits = fall
    else:
        hits = rise | fall
    index = np.nonzero(hits)[0]
    x0, x1 = x[index], x[index + 1]
    y0, y1 = y[index], y[index + 1]
    return x0 + (x1 - x0) * (level - y0) / (y1 - y0)


def supply(given):
    """Supply voltage from --vdd, else from SIGNOFF_VDD."""
    if given is None:
        text = os.environ.get("SIGNOFF_VDD", "").strip()
        if not text:
            raise DataError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        if not _is_number(text):
            raise DataError(f"SIGNOFF_VDD is not a number: '{text}'")
        given = float(text)
    if not math.isfinite(given) or given <= 0:
        raise DataError(f"supply voltage must be positive, got {given}")
    return given


def report(figures):
    """Print name = number lines, only once every figure is finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def fail(tool, error):
    print(f"{tool}: error: {error}", file=sys.stderr)
    return 1
