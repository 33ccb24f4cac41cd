import pytest

from smiora.memcheck import main

# sequence.dat (1.0 V, clk rising at 5 ns + k * 10 ns):
#   edge 0  write 0xa5a5 to 3
#   edge 1  write 0x0f0f to 5
#   edge 2  read 3, Q shows 0xa5a5
#   edge 3  read 5, Q shows 0x0f0b (bit 2 wrong)
#   edge 4  write 0xffff to 7 with READY low (refused)
#   edge 5  read 7, never written, Q shows 0xffff
#   edge 6  EN low with WE high and data 0 at address 3 (no access)
#   edge 7  read 3, Q shows 0xa5a5
#   edge 8  idle


def test_sequence(call, cases):
    status, figures, err = call(main, cases / "memcheck" / "sequence.dat", "--vdd", 1.0)
    assert status == 0
    assert figures == {"bits_correct": 47, "bits_read": 64, "reads": 4, "writes": 2}
    assert err.splitlines() == [
        "wrong read at 35.000 ns: address 0x5, expected 0x0f0f, got 0x0f0b",
        "wrong read at 55.000 ns: address 0x7, expected unwritten, got 0xffff",
    ]


def test_wake_reads_apart(call, cases):
    status, figures, err = call(main, cases / "memcheck" / "sequence.dat", "--vdd", 1.0, "--wake-reads", 1)
    assert status == 0
    assert figures == {"bits_correct": 31, "bits_read": 48, "reads": 3, "writes": 2,
                       "wake_write_bits": 16, "wake_write_read": 16}
    assert len(err.splitlines()) == 2


def test_wake_read_wrong(call, cases):
    status, figures, _ = call(main, cases / "memcheck" / "sequence.dat", "--vdd", 1.0, "--wake-reads", 2)
    assert status == 0
    assert figures["wake_write_bits"] == 31 and figures["wake_write_read"] == 32
    assert figures["bits_correct"] == 16 and figures["reads"] == 2


@pytest.mark.parametrize("count, message", [(5, "4 reads, expected at least 5"), (-1, "must not be negative")])
def test_wake_reads_out_of_range(call, cases, count, message):
    status, out, err = call(main, cases / "memcheck" / "sequence.dat", "--vdd", 1.0, "--wake-reads", count)
    assert status != 0 and out == ""
    assert message in err


def test_supply_from_signoff(run, cases, figures):
    result = run("memcheck", cases / "memcheck" / "sequence.dat", env={"SIGNOFF_VDD": "1.0"})
    assert result.returncode == 0
    assert figures(result.stdout)["bits_correct"] == 47
    assert len(result.stderr.splitlines()) == 2


def test_read_at_last_edge(call, cases):
    status, out, err = call(main, cases / "memcheck" / "last_read.dat", "--vdd", 1.0)
    assert status != 0 and out == ""
    assert "read at 75.000 ns is at the last clk edge" in err


def drop_column(source, target, name):
    lines = [line.split() for line in source.read_text().splitlines()]
    index = lines[0].index(name)
    target.write_text("\n".join(" ".join(fields[:index] + fields[index + 1:]) for fields in lines) + "\n")


@pytest.mark.parametrize("name, message", [
    ("d7", "no vector d7"),
    ("a3", "no vector a3"),
    ("q0", "no vector q0"),
    ("ready", "no vector 'ready'"),
])
def test_missing_vector(call, cases, tmp_path, name, message):
    path = tmp_path / "short.dat"
    drop_column(cases / "memcheck" / "sequence.dat", path, name)
    status, out, err = call(main, path, "--vdd", 1.0)
    assert status != 0 and out == ""
    assert message in err


def test_truncated_trace(call, cases, tmp_path):
    text = (cases / "memcheck" / "sequence.dat").read_text()
    path = tmp_path / "cut.dat"
    path.write_text(text[: len(text) // 2])
    status, out, err = call(main, path, "--vdd", 1.0)
    assert status != 0 and out == ""
    assert "fields, expected 41" in err


def test_missing_trace(run, tmp_path):
    result = run("memcheck", tmp_path / "function.dat", "--vdd", 1.2)
    assert result.returncode != 0 and result.stdout == ""
    assert "function.dat: no such file" in result.stderr
