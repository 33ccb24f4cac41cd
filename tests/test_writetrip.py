import shutil

import pytest

from smiora.writetrip import main

# Case flip points at VDD = 1.2 V (WWL at 0.95 VDD = 1.14 V)
#   known:          write 0 flips at WBL = 0.23 V, write 1 at WWL = 0.98 V
#   write0_smaller: 0.12 V and 0.90 V
#   late:           0.23 V and 1.20 V, above the wordline level


@pytest.mark.parametrize("case, write0, write1, worst", [
    ("known", 230.0, 160.0, 160.0),
    ("write0_smaller", 120.0, 240.0, 120.0),
    ("late", 230.0, -60.0, -60.0),
])
def test_known_flip_points(call, cases, case, write0, write1, worst):
    status, figures, _ = call(main, cases / "write" / case, "--vdd", 1.2)
    assert status == 0
    assert figures["wm0_mv"] == pytest.approx(write0, abs=0.01)
    assert figures["wm1_mv"] == pytest.approx(write1, abs=0.01)
    assert figures["wm_mv"] == pytest.approx(worst, abs=0.01)


def test_supply_from_signoff(run, cases, figures):
    # At 1.08 V the wordline sits at 1.026 V, so write 1 keeps 46 mV
    result = run("writetrip", cases / "write" / "known", env={"SIGNOFF_VDD": "1.08"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wm0_mv"] == pytest.approx(230.0, abs=0.01)
    assert values["wm1_mv"] == pytest.approx(46.0, abs=0.01)
    assert values["wm_mv"] == pytest.approx(46.0, abs=0.01)


def test_no_supply(run, cases):
    result = run("writetrip", cases / "write" / "known")
    assert result.returncode != 0 and result.stdout == ""
    assert "give --vdd or set SIGNOFF_VDD" in result.stderr


def test_no_flip_names_the_sweep(call, cases):
    status, out, err = call(main, cases / "write" / "no_flip", "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "write0.dat: the cell never flips" in err


def test_swapped_files_rejected(call, cases, tmp_path):
    folder = tmp_path / "swapped"
    folder.mkdir()
    shutil.copy(cases / "write" / "known" / "write0.dat", folder / "write1.dat")
    shutil.copy(cases / "write" / "known" / "write1.dat", folder / "write0.dat")
    status, out, err = call(main, folder, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "write0.dat: sweep 'v-sweep' should fall" in err


def test_wrong_start_state(call, cases, tmp_path):
    folder = tmp_path / "inverted"
    shutil.copytree(cases / "write" / "known", folder)
    path = folder / "write1.dat"
    lines = path.read_text().splitlines()
    lines[0] = "v-sweep v(xcell.qb) v(xcell.q)"
    path.write_text("\n".join(lines) + "\n")
    status, out, err = call(main, folder, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "write1.dat: cell does not start with Q low" in err


def test_missing_sweep(call, cases, tmp_path):
    folder = tmp_path / "partial"
    shutil.copytree(cases / "write" / "known", folder)
    (folder / "write1.dat").unlink()
    status, out, err = call(main, folder, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "write1.dat: no such file" in err


def test_missing_qb(call, cases, tmp_path):
    folder = tmp_path / "no_qb"
    shutil.copytree(cases / "write" / "known", folder)
    path = folder / "write0.dat"
    path.write_text(path.read_text().replace("v(xcell.qb)", "v(xcell.qbar)"))
    status, out, err = call(main, folder, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "write0.dat: no vector 'qb'" in err


def test_garbled_sweep(call, cases, tmp_path):
    folder = tmp_path / "garbled"
    shutil.copytree(cases / "write" / "known", folder)
    path = folder / "write0.dat"
    lines = path.read_text().splitlines()
    lines[10] += " 0.5"
    path.write_text("\n".join(lines) + "\n")
    status, out, err = call(main, folder, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "write0.dat: line 11: 4 fields, expected 3" in err
