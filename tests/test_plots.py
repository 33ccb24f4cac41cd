import importlib.util
import shutil

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def make_run(out, bench, name, header, post=None, cells="* sm_array, extracted by Magic\n"):
    run = out / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(header + "\n.end\n")
    (run / "cells.spice").write_text(cells)
    if post is not None:
        (run / "post.log").write_text(post)
    return run


def wm_folder(tmp_path, margins, where=None):
    out = tmp_path / "wm"
    for index, value in enumerate(margins, start=1):
        make_run(out, "wm", f"sf_sample_{index}", "* run at sf, 1.08 V, -20 C",
                 f"wm0_mv = 700\nwm1_mv = {value}\nwm_mv = {value}\n")
    count = where or f"of {len(margins)} samples"
    (out / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'write_margin_mean,"sf, mean {count}",400,mV,schematic\n'
        f'write_margin_sigma,"sf, sigma {count}",20,mV,schematic\n')
    return out


def test_butterfly_plot(cases, tmp_path):
    out = tmp_path / "rnm"
    run = make_run(out, "rnm", "fs", "* run at fs, 1.08 V, 100 C")
    for name in ("read_a", "read_b", "hold_a", "hold_b"):
        shutil.copy(cases / "butterfly" / "tanh" / f"{name}.dat", run)
    png = tmp_path / "butterfly.png"
    assert plots.main(["butterfly", str(out), str(png)]) == 0
    assert png.stat().st_size > 10_000


def test_wm_plot(tmp_path):
    png = tmp_path / "wm.png"
    assert plots.main(["wm", str(wm_folder(tmp_path, [380, 400, 420])), str(png)]) == 0
    assert png.is_file()


def test_wm_sample_count_must_match(tmp_path, capsys):
    folder = wm_folder(tmp_path, [380, 400, 420], where="of 100 samples")
    assert plots.main(["wm", str(folder), str(tmp_path / "wm.png")]) != 0
    assert "3 sample runs were read" in capsys.readouterr().err


def test_garbled_post_log(tmp_path, capsys):
    folder = wm_folder(tmp_path, [380, 400])
    (folder / "spec" / "wm" / "sf_sample_2" / "post.log").write_text("wm_mv = 4O0\n")
    assert plots.main(["wm", str(folder), str(tmp_path / "wm.png")]) != 0
    assert "line 1: '4O0' is not a number" in capsys.readouterr().err


def test_unparsed_post_line(tmp_path, capsys):
    folder = wm_folder(tmp_path, [380, 400])
    (folder / "spec" / "wm" / "sf_sample_1" / "post.log").write_text("wm_mv = 380\nTraceback\n")
    assert plots.main(["wm", str(folder), str(tmp_path / "wm.png")]) != 0
    assert "line 2: 'Traceback' is not a figure" in capsys.readouterr().err


def test_access_needs_the_extraction(tmp_path, capsys):
    out = tmp_path / "access"
    make_run(out, "access", "ss_temp_-20.0", "* run at ss, 1.08 V, -20 C, res wcs", "tca_ns = 2.2\n")
    make_run(out, "access", "ss_temp_100.0", "* run at ss, 1.08 V, 100 C, res wcs", "tca_ns = 2.1\n",
             cells=".subckt sm_array\nxcell_0_0 a b sm_bitcell\n.ends\n")
    assert plots.main(["access", str(out), str(tmp_path / "access.png")]) != 0
    assert "not its extraction" in capsys.readouterr().err


def test_access_plot(tmp_path):
    out = tmp_path / "access"
    make_run(out, "access", "ss_temp_-20.0", "* run at ss, 1.08 V, -20 C, res wcs", "tca_ns = 2.2\n")
    make_run(out, "access", "ss_temp_100.0", "* run at ss, 1.08 V, 100 C, res wcs", "tca_ns = 2.1\n")
    assert plots.main(["access", str(out), str(tmp_path / "access.png")]) == 0


def test_missing_run_folder(tmp_path, capsys):
    assert plots.main(["waves", str(tmp_path / "nowhere"), str(tmp_path / "waves.png")]) != 0
    assert "no runs of bench waves" in capsys.readouterr().err


def test_unknown_deck_header(tmp_path, capsys):
    out = tmp_path / "access"
    make_run(out, "access", "ss", "* Smiora access bench", "tca_ns = 2.2\n")
    assert plots.main(["access", str(out), str(tmp_path / "access.png")]) != 0
    assert "unexpected first line" in capsys.readouterr().err
