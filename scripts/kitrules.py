#!/usr/bin/env python3
"""Our own measurement of two IHP SG13G2 rules on a GDS: substrate tie reach (LU.b) and the space beside wide metal."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 128

# (figure, layer, width above, run above, least space), all in um
WIDE_METAL = [
    ("kit_m1_wide", "Metal1", 0.3, 1.0, 0.22),
    ("kit_m2_wide", "Metal2", 0.39, 1.0, 0.24),
    ("kit_m3_wide", "Metal3", 0.39, 1.0, 0.24),
    ("kit_m4_wide", "Metal4", 0.39, 1.0, 0.24),
    ("kit_m5_wide", "Metal5", 0.39, 1.0, 0.24),
    ("kit_m1_very_wide", "Metal1", 10.0, 10.0, 0.6),
    ("kit_m2_very_wide", "Metal2", 10.0, 10.0, 0.6),
    ("kit_m3_very_wide", "Metal3", 10.0, 10.0, 0.6),
    ("kit_m4_very_wide", "Metal4", 10.0, 10.0, 0.6),
    ("kit_m5_very_wide", "Metal5", 10.0, 10.0, 0.6),
    ("kit_tm2_wide", "TopMetal2", 5.0, 50.0, 5.0),
]

FRONT_LAYERS = ["Activ", "NWell", "pSD", "Cont"]


class Unreadable(Exception):
    pass


def kit_layers(path):
    """GDS layer and datatype of each drawing layer named in the kit's KLayout layer properties."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise Unreadable(f"cannot read the kit's layer properties {path}: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    wanted = [f"{name}.drawing" for name in FRONT_LAYERS + [metal for _, metal, *_ in WIDE_METAL]] + ["nSD.block"]
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise Unreadable(f"{path} names no layer {', '.join(missing)}")
    return layers


def read_top(path, top_name):
    if not Path(path).is_file():
        raise Unreadable(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise Unreadable(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, layout.cell(tops[0])


def region(layout, top, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_reach_violations(layout, top, layers):
    """Parts of N+ Activ outside NWell that lie farther than 20 um from every substrate tie.

    A tie is P+ Activ outside NWell with at least one contact on it. The reach is the tie
    grown by a 128-sided polygon inscribed in the 20 um circle, so it never counts a point
    beyond 20 um as reached.
    """
    activ = region(layout, top, layers, "Activ.drawing")
    nwell = region(layout, top, layers, "NWell.drawing")
    psd = region(layout, top, layers, "pSD.drawing")
    block = region(layout, top, layers, "nSD.block")
    contacts = region(layout, top, layers, "Cont.drawing")

    nplus = (activ - psd - block) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return nplus.count()

    radius = TIE_REACH_UM / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle).merged()
    return (nplus - reach).merged().count()


def wide_space_violations(layout, top, layers, name, width_um, run_um, space_um):
    """Facing edge pairs closer than the space, with more than the run in common, where the
    metal behind at least one of the two edges is wider than the width.

    The width is measured straight in from the facing part of each edge: the edge is on a wide
    line when a strip of the width plus one grid step behind it is all metal.
    """
    metal = region(layout, top, layers, f"{name}.drawing")
    if metal.is_empty():
        return 0
    dbu = layout.dbu
    space, run, depth = round(space_um / dbu), round(run_um / dbu), round(width_um / dbu) + 1
    pairs = metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None)

    def wide_behind(edge):
        strip = db.Edges([edge]).extended(0, 0, 0, depth, False)
        return (strip - metal).is_empty()

    return sum(1 for pair in pairs.each() if wide_behind(pair.first) or wide_behind(pair.second))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    parser.add_argument("--layers", help="the kit's KLayout layer properties (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        layers_path = args.layers
        if not layers_path:
            if not os.environ.get("PDK_ROOT"):
                raise Unreadable("PDK_ROOT is not set and no --layers was given")
            layers_path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
        layers = kit_layers(layers_path)
        layout, top = read_top(args.gds, args.top)
        if top.bbox().empty():
            raise Unreadable(f"{args.gds}: cell {top.name} is empty")
        figures = {"kit_lu_b": tie_reach_violations(layout, top, layers)}
        for figure, name, width, run, space in WIDE_METAL:
            figures[figure] = wide_space_violations(layout, top, layers, name, width, run, space)
    except Unreadable as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2

    for figure, count in figures.items():
        print(f"{figure} = {count}")
    print(f"kit_violations = {sum(figures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
