import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scripts.kitrules import WIDE_METAL, kit_layers

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


@pytest.fixture(scope="module")
def layers_path():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


@pytest.fixture(scope="module")
def layers(layers_path):
    return kit_layers(layers_path)


@pytest.fixture
def draw(tmp_path, layers):
    """Write a GDS with one cell TOP holding rectangles given as (layer, x1, y1, x2, y2) in um."""
    def write(shapes, name="case.gds"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("TOP")
        for layer, *box in shapes:
            index = layout.layer(*layers[layer if "." in layer else f"{layer}.drawing"])
            top.shapes(index).insert(db.DBox(*box))
        path = tmp_path / name
        layout.write(str(path))
        return path
    return write


@pytest.fixture
def measure(layers_path):
    def run(path):
        result = subprocess.run([PYTHON, "scripts/kitrules.py", str(path), "--layers", str(layers_path)],
                                cwd=ROOT, capture_output=True, text=True, timeout=120)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = int(value)
        return result.returncode, figures, result.stderr
    return run


def nplus(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size)]


def tie(x, y, contact=True):
    shapes = [("Activ", x, y, x + 0.5, y + 0.5), ("pSD", x - 0.1, y - 0.1, x + 0.6, y + 0.6)]
    if contact:
        shapes.append(("Cont", x + 0.17, y + 0.17, x + 0.33, y + 0.33))
    return shapes


def only(figures, name, count):
    assert figures[name] == count
    assert figures["kit_violations"] == count
    assert all(value == 0 for key, value in figures.items() if key not in (name, "kit_violations"))


# Substrate tie reach

@pytest.mark.parametrize("gap, count", [(24.0, 1), (18.0, 0)])
def test_tie_beside(draw, measure, gap, count):
    status, figures, _ = measure(draw(nplus(0, 0) + tie(1.0 + gap, 0.25)))
    assert status == 0
    only(figures, "kit_lu_b", count)


@pytest.mark.parametrize("offset, count", [(14.5, 1), (14.0, 0)])
def test_tie_on_the_diagonal(draw, measure, offset, count):
    # The far corner of the N+ square lies offset * sqrt(2) from the tie: 20.5 um is too far, 19.8 um is not
    status, figures, _ = measure(draw(nplus(0, 0) + tie(offset, offset)))
    assert status == 0
    only(figures, "kit_lu_b", count)


@pytest.mark.parametrize("length, count", [(30.0, 1), (19.0, 0)])
def test_every_part_of_a_long_strip(draw, measure, length, count):
    # The tie touches one end of the strip; only the part past 20 um is a violation
    strip = [("Activ", 0, 0, length, 0.4)]
    status, figures, _ = measure(draw(strip + tie(-0.8, -0.05)))
    assert status == 0
    only(figures, "kit_lu_b", count)


@pytest.mark.parametrize("contact, count", [(False, 1), (True, 0)])
def test_tie_needs_a_contact(draw, measure, contact, count):
    status, figures, _ = measure(draw(nplus(0, 0) + tie(5.0, 0, contact)))
    assert status == 0
    only(figures, "kit_lu_b", count)


@pytest.mark.parametrize("well, count", [(False, 1), (True, 0)])
def test_nplus_in_a_well_is_not_measured(draw, measure, well, count):
    shapes = nplus(0, 0) + tie(40.0, 0)
    if well:
        shapes.append(("NWell", -1.0, -1.0, 2.0, 2.0))
    status, figures, _ = measure(draw(shapes))
    assert status == 0
    only(figures, "kit_lu_b", count)


# Space beside wide metal: one wide line and a narrow neighbour, for every class

NARROW = {"Metal1": 0.16, "TopMetal2": 2.0}
GRID = 0.005


def neighbours(layer, width, run, space):
    narrow = NARROW.get(layer, 0.2)
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + narrow)]


@pytest.mark.parametrize("figure, layer, width, run, space", WIDE_METAL)
def test_wide_line_too_close(draw, measure, figure, layer, width, run, space):
    status, figures, _ = measure(draw(neighbours(layer, width + 0.1, run + 1.0, space - GRID)))
    assert status == 0
    only(figures, figure, 1)


@pytest.mark.parametrize("figure, layer, width, run, space", WIDE_METAL)
def test_wide_line_at_its_space(draw, measure, figure, layer, width, run, space):
    status, figures, _ = measure(draw(neighbours(layer, width + 0.1, run + 1.0, space)))
    assert status == 0
    only(figures, figure, 0)


@pytest.mark.parametrize("figure, layer, width, run, space", WIDE_METAL)
def test_line_exactly_at_the_width(draw, measure, figure, layer, width, run, space):
    # A line of exactly the width is not wider than it; the narrower classes may still apply
    status, figures, _ = measure(draw(neighbours(layer, width, run + 1.0, space - GRID)))
    assert status == 0
    assert figures[figure] == 0


@pytest.mark.parametrize("figure, layer, width, run, space", WIDE_METAL)
def test_run_exactly_at_the_limit(draw, measure, figure, layer, width, run, space):
    status, figures, _ = measure(draw(neighbours(layer, width + 0.1, run, space - GRID)))
    assert status == 0
    assert figures[figure] == 0


def test_notch_of_one_wide_line(draw, measure):
    # A U of Metal2, 0.5 um arms, with a 0.22 um slot 2 um deep between them
    u = [("Metal2", 0, 0, 1.22, 0.5), ("Metal2", 0, 0, 0.5, 2.5), ("Metal2", 0.72, 0, 1.22, 2.5)]
    status, figures, _ = measure(draw(u))
    assert status == 0
    only(figures, "kit_m2_wide", 1)


def test_pins_and_fill_are_not_drawing(draw, measure):
    shapes = neighbours("Metal1", 0.4, 2.0, 0.2)
    shapes = [("Metal1.pin" if at else "Metal1", *box) for at, (_, *box) in enumerate(shapes)]
    status, figures, _ = measure(draw(shapes))
    assert status == 0
    only(figures, "kit_m1_wide", 0)


# Files that can't be measured

def test_missing_gds(measure, tmp_path):
    status, figures, error = measure(tmp_path / "none.gds")
    assert status != 0 and figures == {}
    assert "no GDS" in error


def test_garbled_gds(measure, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    status, figures, error = measure(path)
    assert status != 0 and figures == {}
    assert "cannot read" in error


def test_truncated_gds(draw, measure):
    path = draw(neighbours("Metal1", 0.4, 2.0, 0.2) + tie(3.0, 3.0))
    path.write_bytes(path.read_bytes()[:120])
    status, figures, error = measure(path)
    assert status != 0 and figures == {}
    assert "cannot read" in error


def test_two_top_cells(tmp_path, measure, layers):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*layers["Metal1.drawing"])).insert(db.Box(0, 0, 200, 200))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    status, figures, error = measure(path)
    assert status != 0 and figures == {}
    assert "2 top cells" in error
