import numpy as np
import pytest

from smiora.waves import DataError, crossings, load, supply

BAD_FILES = [
    ("empty.dat", "empty file"),
    ("header_only.dat", "0 data rows"),
    ("one_row.dat", "1 data rows"),
    ("short_row.dat", "line 4: 2 fields, expected 3"),
    ("garbled.dat", "'O.6' is not a number"),
    ("no_header.dat", "no header"),
    ("time_backwards.dat", "time does not increase"),
    ("nan.dat", "not finite"),
    ("repeated_name.dat", "repeated vector names"),
    ("absent.dat", "no such file"),
]


def test_names_reachable_in_every_form(cases):
    waves = load(cases / "access" / "clean.dat", transient=True)
    assert waves.names[:2] == ["time", "clk"]
    assert np.array_equal(waves["q0"], waves["v(xdut.q0)"])
    assert np.array_equal(waves["Q0"], waves["xdut.q0"])
    assert np.array_equal(waves["time"], waves.scale)
    assert list(waves.bus("q")) == [0, 1, 15]


def test_missing_and_ambiguous_vectors(cases):
    waves = load(cases / "bad" / "ambiguous.dat", transient=True)
    with pytest.raises(DataError, match="ambiguous"):
        waves["q0"]
    with pytest.raises(DataError, match="no vector 'en'"):
        waves["en"]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_files_rejected(cases, name, message):
    with pytest.raises(DataError, match=message):
        load(cases / "bad" / name, transient=True)


def test_truncated_file_rejected(cases, tmp_path):
    text = (cases / "access" / "clean.dat").read_text()
    cut = tmp_path / "cut.dat"
    cut.write_text(text[: len(text) - 12])
    with pytest.raises(DataError, match="fields, expected 5"):
        load(cut, transient=True)


def test_sweep_must_be_monotonic(cases):
    with pytest.raises(DataError, match="not monotonic"):
        load(cases / "bad" / "sweep_folds.dat", transient=False)


def test_sweep_is_not_a_transient(cases):
    with pytest.raises(DataError, match="scale is 'v-sweep'"):
        load(cases / "butterfly" / "steps" / "read_a.dat", transient=True)


def test_falling_sweep_accepted(cases, tmp_path):
    header, *rows = (cases / "write" / "known" / "write0.dat").read_text().splitlines()
    path = tmp_path / "falling.dat"
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    waves = load(path, transient=False)
    assert waves.scale[0] > waves.scale[-1]


def test_crossings_by_edge():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(x, y, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(x, y, 0.25, "fall"), [1.75])
    assert np.allclose(crossings(x, y, 0.25), [0.25, 1.75, 2.25])


def test_supply_sources(monkeypatch):
    assert supply(1.08) == 1.08
    with pytest.raises(DataError, match="give --vdd or set SIGNOFF_VDD"):
        supply(None)
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert supply(None) == 1.32
    assert supply(1.2) == 1.2
    monkeypatch.setenv("SIGNOFF_VDD", "fast")
    with pytest.raises(DataError, match="not a number"):
        supply(None)
    with pytest.raises(DataError, match="positive"):
        supply(-1.2)


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_command_line_rejects_bad_file(run, cases, name, message):
    result = run("access", cases / "bad" / name, "--after", 0, "--vdd", 1.2)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_unreadable_path(tmp_path):
    folder = tmp_path / "folder.dat"
    folder.mkdir()
    with pytest.raises(DataError, match="can't read"):
        load(folder, transient=True)
