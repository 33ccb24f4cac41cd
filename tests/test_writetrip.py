import shutil

import pytest

from smiora.writetrip import main

# Case flip points and delivered WWL
#   known:          write 0 flips at WWL = 0.55 V, write 1 at 0.98 V, plateau at 1.30 V
#   write0_smaller: 1.10 V and 0.90 V, plateau at 1.30 V
#   late:           0.55 V and 1.20 V, plateau at 1.16 V, below the write-1 flip
#   sag:            0.55 V and 0.98 V, overshoot to 1.38 V, dip to 1.27 V, fall from 1.29 V
#   droop:          0.55 V and 0.98 V, peak 1.38 V, 1.173 V 0.1 ns before WREN falls, 1.17 V at the edge
#   overshoot:      0.55 V and 0.98 V, overshoot to 1.50 V, plateau at 1.28 V
#   *_write0_smaller: the same pulse beside the flips at 1.10 V and 0.90 V
#   no_flip:        write 0 would flip at 1.6 V, past the end of the sweep


@pytest.mark.parametrize("case, write0, write1, worst, wordline", [
    ("known", 750.0, 320.0, 320.0, 1300.0),
    ("write0_smaller", 200.0, 400.0, 200.0, 1300.0),
    ("late", 610.0, -40.0, -40.0, 1160.0),
    ("sag", 720.0, 290.0, 290.0, 1270.0),
    ("droop", 623.0, 193.0, 193.0, 1173.0),
    ("droop_write0_smaller", 73.0, 273.0, 73.0, 1173.0),
    ("overshoot", 730.0, 300.0, 300.0, 1280.0),
    ("overshoot_write0_smaller", 180.0, 380.0, 180.0, 1280.0),
])
def test_known_margins(call, cases, case, write0, write1, worst, wordline):
    status, figures, _ = call(main, cases / "write" / case)
    assert status == 0
    assert figures["wm0_mv"] == pytest.approx(write0, abs=0.01)
    assert figures["wm1_mv"] == pytest.approx(write1, abs=0.01)
    assert figures["wm_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["wwl_delivered_mv"] == pytest.approx(wordline, abs=0.01)


def test_output_as_a_bench_reads_it(run, cases):
    result = run("writetrip", cases / "write" / "known")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "wm0_mv = 750", "wm1_mv = 320", "wm_mv = 320", "wwl_delivered_mv = 1300"]


def test_supply_option_is_gone(run, cases):
    result = run("writetrip", cases / "write" / "known", "--vdd", 1.2)
    assert result.returncode != 0 and result.stdout == ""
    assert "--vdd" in result.stderr


def copy_case(cases, tmp_path, name="known"):
    folder = tmp_path / name
    shutil.copytree(cases / "write" / name, folder)
    return folder


def boost_folder(cases, tmp_path, rows):
    """Case folder whose boost.dat has the given (time in ns, WWL, WREN) rows."""
    folder = copy_case(cases, tmp_path)
    lines = ["time v(wwl) v(wren)"] + [f"{time * 1e-9:g} {wwl:g} {wren:g}" for time, wwl, wren in rows]
    (folder / "boost.dat").write_text("\n".join(lines) + "\n")
    return folder


def refused(call, folder):
    status, out, err = call(main, folder)
    assert status != 0 and out == ""
    assert len(err.splitlines()) == 1
    return err


def test_no_flip_names_the_sweep(call, cases):
    assert "write0.dat: the cell never flips" in refused(call, cases / "write" / "no_flip")


def test_swapped_sweeps(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    (folder / "write0.dat").rename(folder / "spare.dat")
    (folder / "write1.dat").rename(folder / "write0.dat")
    (folder / "spare.dat").rename(folder / "write1.dat")
    assert "write0.dat: cell does not start with Q high" in refused(call, folder)


def test_sweep_in_place_of_the_boost(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    shutil.copy(folder / "write1.dat", folder / "boost.dat")
    assert "boost.dat: scale is 'v-sweep', expected time" in refused(call, folder)


def test_wrong_start_state(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    path = folder / "write1.dat"
    lines = path.read_text().splitlines()
    lines[0] = "v-sweep v(xcell.qb) v(xcell.q)"
    path.write_text("\n".join(lines) + "\n")
    assert "write1.dat: cell does not start with Q low" in refused(call, folder)


def test_falling_sweep(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    path = folder / "write1.dat"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    assert "write1.dat: sweep 'v-sweep' should rise" in refused(call, folder)


@pytest.mark.parametrize("rows, reason", [
    ([(0, 1.3, 0), (1, 1.3, 1.2), (2, 1.3, 0)], "WWL is flat"),
    ([(0, 0, 0), (1, 1.3, 1.2), (2, 1.2, 0), (3, 1.18, 0)], "WWL never falls below half its peak after WREN"),
    ([(0, 1.3, 1.2), (1, 1.3, 1.2), (2, 0, 0)], "WWL starts on its plateau"),
    ([(0, 0, 0), (1, -0.1, 1.2), (2, 0, 0)], "WWL never rises above 0 V"),
])
def test_boost_without_a_pulse(call, cases, tmp_path, rows, reason):
    assert f"boost.dat: {reason}" in refused(call, boost_folder(cases, tmp_path, rows))


@pytest.mark.parametrize("rows, reason", [
    ([(0, 0, 0), (1, 1.3, 0), (2, 1.3, 0), (3, 0, 0)], "WREN never rises above 0 V"),
    ([(0, 0, 0), (1, 1.3, 1.2), (2, 1.3, 1.2), (3, 0, 1.2)], "WREN never falls after WWL reaches its plateau"),
    ([(0, 0, 0), (0.5, 0, 1.2), (1, 1.2, 0), (2, 1.3, 0), (3, 0, 0)], "WREN falls before WWL reaches its plateau"),
    ([(0, 0, 0), (1, 1.3, 0), (2, 1.2, 1.2), (3, 0, 0)], "WREN is low as WWL reaches its plateau"),
])
def test_enable_without_a_fall_after_the_peak(call, cases, tmp_path, rows, reason):
    assert f"boost.dat: {reason}" in refused(call, boost_folder(cases, tmp_path, rows))


@pytest.mark.parametrize("name", ["write0.dat", "write1.dat", "boost.dat"])
def test_missing_file(call, cases, tmp_path, name):
    folder = copy_case(cases, tmp_path)
    (folder / name).unlink()
    assert f"{name}: no such file" in refused(call, folder)


def test_missing_folder(call, tmp_path):
    assert "absent: no such folder" in refused(call, tmp_path / "absent")


@pytest.mark.parametrize("name, old, new, reason", [
    ("write0.dat", "v(xcell.qb)", "v(xcell.qbar)", "write0.dat: no vector 'qb'"),
    ("boost.dat", "v(wwl)", "v(rwl)", "boost.dat: no vector 'wwl'"),
    ("boost.dat", "v(wren)", "v(rden)", "boost.dat: no vector 'wren'"),
])
def test_missing_column(call, cases, tmp_path, name, old, new, reason):
    folder = copy_case(cases, tmp_path)
    path = folder / name
    path.write_text(path.read_text().replace(old, new))
    assert reason in refused(call, folder)


@pytest.mark.parametrize("name, line, edit, reason", [
    ("write0.dat", 10, lambda text: text + " 0.5", "line 11: 4 fields, expected 3"),
    ("write1.dat", 5, lambda text: text.replace("1.2", "nan"), "line 6: value is not finite"),
    ("boost.dat", 4, lambda text: text.replace("1.2", "1.2V"), "line 5: '1.2V' is not a number"),
    ("boost.dat", 7, lambda text: text.rsplit(" ", 1)[0] + " on", "line 8: 'on' is not a number"),
    ("boost.dat", 7, lambda text: text.rsplit(" ", 1)[0], "line 8: 2 fields, expected 3"),
    ("boost.dat", 8, lambda text: text.rsplit(" ", 1)[0] + " nan", "line 9: value is not finite"),
])
def test_garbled_table(call, cases, tmp_path, name, line, edit, reason):
    folder = copy_case(cases, tmp_path)
    path = folder / name
    lines = path.read_text().splitlines()
    lines[line] = edit(lines[line])
    path.write_text("\n".join(lines) + "\n")
    assert f"{name}: {reason}" in refused(call, folder)


def test_empty_boost(call, cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    (folder / "boost.dat").write_text("")
    assert "boost.dat: empty file" in refused(call, folder)


def test_falling_edge_samples_are_not_plateau(call, cases, tmp_path):
    # A simulator samples the falling edge densely: 1.30 V down to 0 V in 0.1 ns, every 5 ps.
    # WREN is through half its level exactly where WWL starts to fall and goes on down with it.
    edge = [(4.0 + 0.005 * step, 1.3 * (1 - step / 20), max(0.6 * (1 - step / 10), 0)) for step in range(21)]
    rows = [(0, 0, 0), (0.9, 0, 1.2), (1, 1.0, 1.2), (1.5, 1.3, 1.2), (3.9, 1.3, 1.2)] + edge + [(5, 0, 0)]
    status, figures, _ = call(main, boost_folder(cases, tmp_path, rows))
    assert status == 0
    assert figures["wwl_delivered_mv"] == pytest.approx(1300.0, abs=0.01)


def test_boost_collapse_is_not_plateau(call, cases, tmp_path):
    # As in the wm bench, the boosted rail collapses from 1.30 V to 1.20 V as WREN starts to fall,
    # and the decoder releases WWL later. WREN is at half its level 45 ps into the collapse, where
    # WWL is 1.255 V. Every edge is sampled every 5 ps.
    collapse = [(4.0 + 0.005 * step, 1.3 - 0.005 * step, max(1.2 - 0.6 * step / 9, 0)) for step in range(1, 21)]
    release = [(4.15 + 0.005 * step, 1.2 * (1 - step / 20), 0) for step in range(21)]
    rows = [(0, 0, 0), (0.9, 0, 1.2), (1, 1.0, 1.2), (1.5, 1.3, 1.2), (4.0, 1.3, 1.2)] + collapse + release
    status, figures, _ = call(main, boost_folder(cases, tmp_path, rows + [(5, 0, 0)]))
    assert status == 0
    assert figures["wwl_delivered_mv"] == pytest.approx(1300.0, abs=0.01)


def test_level_at_the_window_end_is_interpolated(call, cases, tmp_path):
    # WREN is at half its level at 3.5 ns, so the window ends at 3.4 ns, between samples, while
    # WWL sags from 1.2 V to 1.1 V
    rows = [(0, 0, 0), (0.9, 0, 1.2), (1, 1.3, 1.2), (3, 1.2, 1.2), (4, 1.1, 0), (5, 0, 0)]
    status, figures, _ = call(main, boost_folder(cases, tmp_path, rows))
    assert status == 0
    assert figures["wwl_delivered_mv"] == pytest.approx(1160.0, abs=0.01)


def test_creeping_plateau(call, cases, tmp_path):
    # As in the wm bench at SS -20 C: WWL reaches 1.30 V at 2 ns and creeps up to its peak of
    # 1.32 V at 4 ns, sampled every 0.1 ns, inside the 0.1 ns before WREN's half level at 4.05 ns.
    # The window opens where WWL first reaches 99 % of the peak (1.3068 V, at 2.68 ns), and its
    # lowest sample is the first one after that, 1.307 V at 2.7 ns.
    creep = [(2 + 0.1 * step, 1.3 + 0.001 * step, 1.2) for step in range(21)]
    rows = [(0, 0, 0), (0.9, 0, 1.2), (1, 1.2, 1.2)] + creep + [(4.05, 1.32, 0.6), (4.1, 0.5, 0), (5, 0, 0)]
    status, figures, _ = call(main, boost_folder(cases, tmp_path, rows))
    assert status == 0
    assert figures["wwl_delivered_mv"] == pytest.approx(1307.0, abs=0.01)


@pytest.mark.parametrize("rows, reason", [
    ([(0, 0, 0), (0.9, 0, 1.2), (1, 1.3, 1.2), (1.05, 0.5, 1.2), (2, 0, 0)], "WWL falls before WREN does"),
    ([(0, 0, 0), (0.9, 0, 1.2), (1, 1.3, 1.2), (1.05, 1.3, 0.6), (1.1, 1.3, 0), (2, 0, 0)],
     "WREN falls within 0.1 ns of WWL reaching its plateau"),
])
def test_pulse_without_plateau(call, cases, tmp_path, rows, reason):
    assert f"boost.dat: {reason}" in refused(call, boost_folder(cases, tmp_path, rows))
