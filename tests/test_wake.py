import pytest

from smiora.wake import main

# SLEEP falls at 20 ns. Expecting 0xa5a5, q8 is high throughout, q1 pulses high
# from 30 to 31 ns, q0 rises at 31 ns, q2 at 33.4 ns and the other ones at 32 ns.
# In late_bit15.dat q15 rises at 31.5 ns, falls at 32.5 ns and rises again at 34 ns.
# In slow_first.dat q2 rises at 29 ns, before any other bit, falls at 30.5 ns and rises again at 35.5 ns.
# In slow_last.dat q14 pulses high from 34 to 35 ns and from 35.6 to 36.2 ns, after every other bit.
# In two_falls.dat SLEEP falls at 20 ns, rises at 24 ns and falls again at 30 ns, and every
# move after the last fall is 10 ns later than in release.dat.


def test_release(call, cases):
    status, figures, _ = call(main, cases / "wake" / "release.dat", "--expect", "0xA5A5", "--vdd", 1.2)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(13.4, abs=1e-6)
    assert figures["cycles"] == pytest.approx(1.34, abs=1e-7)


def test_latest_bit_in_other_position(call, cases):
    status, figures, _ = call(main, cases / "wake" / "late_bit15.dat", "--expect", "a5a5", "--vdd", 1.2)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(14.0, abs=1e-6)
    assert figures["cycles"] == pytest.approx(1.4, abs=1e-7)


@pytest.mark.parametrize("case, wake", [
    ("slow_first.dat", 15.5),
    ("slow_last.dat", 16.2),
])
def test_last_crossing_of_a_slow_bit(call, cases, case, wake):
    status, figures, _ = call(main, cases / "wake" / case, "--expect", "0xa5a5", "--vdd", 1.2)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(wake, abs=1e-6)


def test_second_sleep_fall(call, cases):
    status, figures, _ = call(main, cases / "wake" / "two_falls.dat", "--expect", "0xa5a5", "--vdd", 1.2)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(13.4, abs=1e-6)
    assert figures["cycles"] == pytest.approx(1.34, abs=1e-7)


def test_sleep_high_at_the_end(call, cases, tmp_path):
    lines = [line.split() for line in (cases / "wake" / "release.dat").read_text().splitlines()]
    column = lines[0].index("v(sleep)")
    lines[-1][column] = "1.2"
    path = tmp_path / "asleep_again.dat"
    path.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")
    status, out, err = call(main, path, "--expect", "0xa5a5", "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "asleep_again.dat: sleep is high at the end" in err


def test_period(call, cases):
    status, figures, _ = call(main, cases / "wake" / "release.dat", "--expect", "0xa5a5",
                              "--period", 5e-9, "--vdd", 1.2)
    assert status == 0
    assert figures["cycles"] == pytest.approx(2.68, abs=1e-7)


def test_wrong_final_level(call, cases):
    status, out, err = call(main, cases / "wake" / "release.dat", "--expect", "0xa5a4", "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "q0 ends high, expected 0" in err


@pytest.mark.parametrize("word", ["0", "0x0000", "0x1a5a5", "wake"])
def test_bad_word(run, cases, word):
    result = run("wake", cases / "wake" / "release.dat", "--expect", word, "--vdd", 1.2)
    assert result.returncode != 0 and result.stdout == ""
    assert "--expect" in result.stderr


def test_sleep_never_falls(call, tmp_path):
    names = ["time", "sleep"] + [f"q{bit}" for bit in range(16)]
    rows = [[0.0, 1.2] + [0.0] * 16, [1e-9, 1.2] + [1.2] * 16]
    path = tmp_path / "asleep.dat"
    path.write_text("\n".join(" ".join(map(str, row)) for row in [names] + rows) + "\n")
    status, out, err = call(main, path, "--expect", "0xffff", "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "sleep never falls" in err


def test_missing_bit(call, cases, tmp_path):
    lines = [line.split() for line in (cases / "wake" / "release.dat").read_text().splitlines()]
    index = lines[0].index("v(xdut.q9)")
    path = tmp_path / "no_q9.dat"
    path.write_text("\n".join(" ".join(f[:index] + f[index + 1:]) for f in lines) + "\n")
    status, out, err = call(main, path, "--expect", "0xa5a5", "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "no vector q9" in err


def test_empty_trace(run, cases):
    result = run("wake", cases / "bad" / "empty.dat", "--expect", "0xa5a5", "--vdd", 1.2)
    assert result.returncode != 0 and result.stdout == ""
    assert "empty file" in result.stderr
