import runpy
from pathlib import Path

import pytest

SCRIPT = runpy.run_path(str(Path(__file__).resolve().parent.parent / "scripts" / "seqbench.py"))
read_output = SCRIPT["read_output"]
RunError = SCRIPT["RunError"]

CLEAN = """case reset at power-up
case withdrawn at E2
checks 120
count accesses 7
FAIL withdrawn at E2, cycle 3 (bench cycle 40, 401.5 ns): ISO is 1, expected 0 (low phase)
failures = 1
tb/seqbench.sv:234: $finish called at 4615000000 (1fs)
"""


def test_clean_run_is_read():
    summary = read_output("bench", 0, CLEAN, "")
    assert summary["failures"] == 1
    assert summary["checks"] == 120
    assert summary["counts"] == {"accesses": 7}
    assert summary["cases"] == ["reset at power-up", "withdrawn at E2"]
    assert summary["fail_lines"][0].startswith("withdrawn at E2, cycle 3")


@pytest.mark.parametrize("text, returncode, stderr", [
    (CLEAN.replace("failures = 1\n", ""), 0, ""),
    (CLEAN.replace("failures = 1", "failures = 0"), 0, ""),
    (CLEAN.replace("failures = 1", "failures = 2"), 0, ""),
    (CLEAN.replace("checks 120", "checks 0"), 0, ""),
    (CLEAN.replace("tb/seqbench.sv:234: $finish called at 4615000000 (1fs)\n", ""), 0, ""),
    (CLEAN + "FATAL: tb/seqbench.sv:30: watchdog\n", 0, ""),
    (CLEAN + "failures = 0\n", 0, ""),
    (CLEAN, 1, ""),
    (CLEAN, 0, "VCD warning\n"),
    ("", 0, ""),
    ("\x00\x01garbled", 0, ""),
])
def test_incomplete_or_garbled_run_fails(text, returncode, stderr):
    with pytest.raises(RunError):
        read_output("bench", returncode, text, stderr)
