import shutil

import pytest

from smiora.hazards import main

# Every hazards_* folder runs at 1.2 V with the macro's supply node at 1.1 V, and the clk rises at
# 5 ns + k * 10 ns:
#   edge 0  write 0xa5a5 to row 3          edge 4  read of row 3 refused by READY
#   edge 1  write 0x0ff0 to row 6          edge 5  idle, ISO rises at 50 ns and Q is clamped at 50.5 ns
#   edge 2  read row 3, Q at 27 ns         edge 6  idle, the file ends at 67 ns
#   edge 3  read row 6, Q at 37 ns
# RWL6 reaches only 0.93 VDD, and WWL3 couples up to 0.04 VDD in the read of row 3. The 0-columns of each
# read discharge fully, rbl5 droops to 0.95 VDD in the first read and rbl8 to 0.97 VDD in the second, while
# rbl13 dips to 0.6 VDD just before the first read and rbl10 in the low phase between the reads.

CLEAN = {
    "wl_unselected_peak_ratio": 0.04,
    "wl_selected_missing": 0,
    "rbl_high_min_ratio": 0.95,
    "q_stray_crossings": 0,
    "q_read_pulses": 0,
    "cycles_checked": 7,
}


def expect(figures, **changes):
    wanted = CLEAN | changes
    assert figures.keys() == wanted.keys()
    for name, value in wanted.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_clean(call, cases):
    status, figures, err = call(main, cases / "hazards_clean", "--vdd", 1.2)
    assert status == 0
    expect(figures)
    assert err.splitlines() == [
        "worst unselected wordline: wwl3 in the cycle at 25.000 ns",
        "lowest precharged bitline: rbl5 in the read at 25.000 ns",
    ]


@pytest.mark.parametrize("case, where", [
    ("hazards_glitch_first", "wwl3 in the cycle at 15.000 ns"),
    ("hazards_glitch_last", "rwl3 in the cycle at 45.000 ns"),
])
def test_worst_glitch_either_order(call, cases, case, where):
    # 0.15 and 0.12 VDD glitches. In the first case WWL3 pulses just after the edge of the next
    # write, and in the second RWL3 pulses in the cycle whose read of row 3 was refused.
    status, figures, err = call(main, cases / case, "--vdd", 1.2)
    assert status == 0
    expect(figures, wl_unselected_peak_ratio=0.15)
    assert f"worst unselected wordline: {where}" in err


def test_weak_wordline_and_bitline(call, cases):
    status, figures, err = call(main, cases / "hazards_weak", "--vdd", 1.2)
    assert status == 0
    expect(figures, wl_selected_missing=2, rbl_high_min_ratio=0.8)
    assert "wwl6 selected at 15.000 ns peaks at 0 VDD" in err
    assert "rwl6 selected at 35.000 ns peaks at 0.8 VDD" in err


@pytest.mark.parametrize("case, crossing", [
    ("hazards_low_phase", "q4 crosses at 41.000 ns"),
    ("hazards_write_phase", "q0 crosses at 17.000 ns"),
    ("hazards_refused", "q1 crosses at 47.000 ns"),
    ("hazards_late_clamp", "q9 crosses at 52.500 ns"),
])
def test_stray_q(call, cases, case, crossing):
    status, figures, err = call(main, cases / case, "--vdd", 1.2)
    assert status == 0
    expect(figures, q_stray_crossings=1)
    assert crossing in err


@pytest.mark.parametrize("case, where", [
    ("hazards_read_pulse", "q1 pulses in the read at 35.000 ns"),
    ("hazards_read_dip", "q0 pulses in the read at 35.000 ns"),
])
def test_pulse_inside_a_read(call, cases, case, where):
    status, figures, err = call(main, cases / case, "--vdd", 1.2)
    assert status == 0
    expect(figures, q_read_pulses=1)
    assert where in err


def test_supply_from_signoff(run, cases, figures):
    result = run("hazards", cases / "hazards_weak", env={"SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0
    assert figures(result.stdout)["rbl_high_min_ratio"] == pytest.approx(0.8, abs=1e-6)


def test_no_supply(run, cases):
    result = run("hazards", cases / "hazards_clean")
    assert result.returncode != 0 and result.stdout == ""
    assert "give --vdd or set SIGNOFF_VDD" in result.stderr


# Broken runs

def table(path):
    return [line.split() for line in path.read_text().splitlines()]


def save(path, rows):
    path.write_text("\n".join(" ".join(fields) for fields in rows) + "\n")


def copy(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "hazards_clean", folder)
    return folder


def drop(path, name):
    rows = table(path)
    index = rows[0].index(name)
    save(path, [fields[:index] + fields[index + 1:] for fields in rows])


def set_column(path, name, value):
    rows = table(path)
    index = rows[0].index(name)
    for fields in rows[1:]:
        fields[index] = value
    save(path, rows)


def refused(call, folder, message):
    status, out, err = call(main, folder, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert len(err.splitlines()) == 1
    assert message in err


@pytest.mark.parametrize("name", ["hazards.dat", "hazards_lines.dat"])
def test_missing_file(call, cases, tmp_path, name):
    folder = copy(cases, tmp_path)
    (folder / name).unlink()
    refused(call, folder, f"{name}: no such file")


def test_missing_folder(run, tmp_path):
    result = run("hazards", tmp_path / "absent", "--vdd", 1.2)
    assert result.returncode != 0 and result.stdout == ""
    assert "hazards.dat: no such file" in result.stderr


@pytest.mark.parametrize("name, expected", [("hazards.dat", 41), ("hazards_lines.dat", 68)])
def test_truncated_within_a_row(call, cases, tmp_path, name, expected):
    folder = copy(cases, tmp_path)
    text = (folder / name).read_text()
    (folder / name).write_text(text[: len(text) // 2])
    refused(call, folder, f"fields, expected {expected}")


def test_truncated_at_a_row(call, cases, tmp_path):
    folder = copy(cases, tmp_path)
    rows = table(folder / "hazards_lines.dat")
    save(folder / "hazards_lines.dat", rows[:-3])
    refused(call, folder, "spans 0.000 to 67.000 ns but")


@pytest.mark.parametrize("name", ["hazards.dat", "hazards_lines.dat"])
def test_garbled(call, cases, tmp_path, name):
    folder = copy(cases, tmp_path)
    rows = table(folder / name)
    rows[10][5] = "O.6"
    save(folder / name, rows)
    refused(call, folder, "line 11: 'O.6' is not a number")


@pytest.mark.parametrize("name, vector, message", [
    ("hazards_lines.dat", "rbl7", "no vector rbl7"),
    ("hazards_lines.dat", "wwl15", "no vector wwl15"),
    ("hazards_lines.dat", "rwl0", "no vector rwl0"),
    ("hazards_lines.dat", "q3", "no vector q3"),
    ("hazards_lines.dat", "iso", "no vector 'iso'"),
    ("hazards_lines.dat", "vdd", "no vector 'vdd'"),
    ("hazards_lines.dat", "clk", "no vector 'clk'"),
    ("hazards.dat", "ready", "no vector 'ready'"),
    ("hazards.dat", "d7", "no vector d7"),
])
def test_missing_vector(call, cases, tmp_path, name, vector, message):
    folder = copy(cases, tmp_path)
    drop(folder / name, vector)
    refused(call, folder, message)


def test_no_accepted_access(call, cases, tmp_path):
    folder = copy(cases, tmp_path)
    set_column(folder / "hazards.dat", "en", "0")
    refused(call, folder, "no access is accepted")


def test_no_read(call, cases, tmp_path):
    folder = copy(cases, tmp_path)
    set_column(folder / "hazards.dat", "we", "1.2")
    refused(call, folder, "no accepted read of a written word with a 1 in it")


def test_clocks_disagree(call, cases, tmp_path):
    folder = copy(cases, tmp_path)
    rows = table(folder / "hazards_lines.dat")
    index = rows[0].index("clk")
    for fields in rows[1:]:
        if float(fields[0]) > 60e-9:
            fields[index] = "0"
    save(folder / "hazards_lines.dat", rows)
    refused(call, folder, "clk of")


def test_supply_node_collapsed(call, cases, tmp_path):
    folder = copy(cases, tmp_path)
    set_column(folder / "hazards_lines.dat", "vdd", "0.3")
    refused(call, folder, "below half of 1.2 V")


def test_access_without_falling_edge(call, cases, tmp_path):
    # With READY and EN always high the idle edge at 65 ns becomes a read, and the file ends at 67 ns.
    folder = copy(cases, tmp_path)
    set_column(folder / "hazards.dat", "ready", "1.2")
    set_column(folder / "hazards.dat", "en", "1.2")
    refused(call, folder, "access at 65.000 ns has no falling clk edge")


def test_stem_names_the_files(call, cases, tmp_path):
    # The function bench writes function.dat and function_lines.dat; the figures are the same.
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("hazards.dat", "hazards_lines.dat"):
        shutil.copy(cases / "hazards_clean" / name, folder / name.replace("hazards", "function"))
    status, figures, err = call(main, folder, "--vdd", 1.2, "--stem", "function")
    assert status == 0
    expect(figures)


def test_stem_without_its_files(call, cases, tmp_path):
    # The hazards files are there, but the stem asks for the function bench's, which are not.
    folder = copy(cases, tmp_path)
    status, out, err = call(main, folder, "--vdd", 1.2, "--stem", "function")
    assert status != 0 and out == ""
    assert "function.dat: no such file" in err
