import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(autouse=True)
def no_signoff_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def parse(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


@pytest.fixture
def figures():
    return parse


@pytest.fixture
def run():
    """Run python3 -m smiora.NAME from the project root, as a bench does."""
    def command(module, *args, env=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
        environment.update(env or {})
        return subprocess.run(
            [sys.executable, "-m", f"smiora.{module}", *map(str, args)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return command


@pytest.fixture
def call(capsys):
    """Call main() of a module in-process and return (status, figures, stderr)."""
    def command(main, *args):
        status = main([str(arg) for arg in args])
        output = capsys.readouterr()
        return status, parse(output.out) if status == 0 else output.out, output.err
    return command
