import pytest

from smiora.access import main

# clk rises at 5 and 15 ns and falls at 10 and 20 ns. In the cycle from 15 ns,
# clean.dat has q0 at 2.3 ns, q1 at 2.8 ns and q15 at 1.5 ns.


def test_clean_read(call, cases):
    status, figures, _ = call(main, cases / "access" / "clean.dat", "--after", 12e-9, "--vdd", 1.2)
    assert status == 0
    assert figures["tca_ns"] == pytest.approx(2.8, abs=1e-6)
    assert figures["tca_bit"] == 1


def test_worst_bit_in_other_order(call, cases):
    status, figures, _ = call(main, cases / "access" / "swapped_bits.dat", "--after", 12e-9, "--vdd", 1.2)
    assert status == 0
    assert figures["tca_ns"] == pytest.approx(2.8, abs=1e-6)
    assert figures["tca_bit"] == 0


def test_glitch_voids_the_figure(call, cases):
    status, out, err = call(main, cases / "access" / "glitch.dat", "--after", 12e-9, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "q0 crosses 3 times" in err


def test_measured_from_rising_edge(call, cases):
    # clk falls at 10 ns and rises at 15 ns. q0 moves at 11 and 17.5 ns, q1 at 12 and
    # 16.5 ns, so the falling edge would give 2.0 ns on q1 instead of 2.5 ns on q0.
    status, figures, _ = call(main, cases / "access" / "falling_first.dat", "--after", 9e-9, "--vdd", 1.2)
    assert status == 0
    assert figures["tca_ns"] == pytest.approx(2.5, abs=1e-6)
    assert figures["tca_bit"] == 0


def test_inverted_clock_does_not_pass(call, cases):
    status, out, err = call(main, cases / "access" / "inverted_clk.dat", "--after", 12e-9, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "clk does not fall after its rise at 20.000 ns" in err


def test_bit_without_crossing(call, cases):
    status, out, err = call(main, cases / "access" / "clean.dat", "--after", 0, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "q15 crosses 0 times" in err


def test_no_edge_after_start(call, cases):
    status, out, err = call(main, cases / "access" / "clean.dat", "--after", 16e-9, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "no rising clk edge at or after 16.000 ns" in err


def test_no_clock(call, cases):
    status, out, err = call(main, cases / "bad" / "no_clk.dat", "--after", 0, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "no vector 'clk'" in err


def test_no_q_columns(call, tmp_path):
    path = tmp_path / "clock_only.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n2e-9 0\n")
    status, out, err = call(main, path, "--after", 0, "--vdd", 1.2)
    assert status != 0 and out == ""
    assert "no q columns" in err


def test_supply_from_signoff(run, cases, figures):
    result = run("access", cases / "access" / "clean.dat", "--after", 12e-9, env={"SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"tca_ns": pytest.approx(2.8, abs=1e-6), "tca_bit": 1}


def test_no_supply(run, cases):
    result = run("access", cases / "access" / "clean.dat", "--after", 12e-9)
    assert result.returncode != 0 and result.stdout == ""
    assert "give --vdd or set SIGNOFF_VDD" in result.stderr


def test_start_time_required(run, cases):
    result = run("access", cases / "access" / "clean.dat", "--vdd", 1.2)
    assert result.returncode != 0 and result.stdout == ""
    assert "--after" in result.stderr
