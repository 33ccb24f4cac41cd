#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus, on the RTL and on the synthesised gates."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build/seqbench")
NETLIST = Path("build/seq/sm_seq.v")
KIT_VERILOG = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog")

HARNESS = ["tb/seq_reference.sv", "tb/seq_harness.sv"]
MODEL = ["rtl/smiora_model.sv"]
RTL = ["rtl/sm_seq.sv"]

# Icarus has no ifnone edge paths. The kit's cell models use them only in timing arcs, which a
# zero-delay run ignores, so these messages are counted and everything else on stderr fails.
KIT_SORRY = re.compile(r"sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")

FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")


class RunError(Exception):
    pass


def gate_sources():
    """The kit's cell models, the netlist with its module renamed, and the delay wrapper."""
    if not NETLIST.is_file():
        raise RunError(f"{NETLIST} is missing (make seq builds it)")
    text = NETLIST.read_text()
    renamed, count = re.subn(r"^module sm_seq\(", "module sm_seq_gates(", text, flags=re.M)
    if count != 1:
        raise RunError(f"{NETLIST} does not hold exactly one module sm_seq")
    BUILD.mkdir(parents=True, exist_ok=True)
    copy = BUILD / "sm_seq_gates.v"
    copy.write_text(f"// {NETLIST} with its module renamed sm_seq_gates by scripts/seqbench.py\n" + renamed)

    library = [KIT_VERILOG / "sg13g2_udp.v", KIT_VERILOG / "sg13g2_stdcell.v"]
    for path in library:
        if not path.is_file():
            raise RunError(f"the kit's cell model {path} is missing")
    return [str(path) for path in library] + [str(copy), "tb/seq_gates.sv"]


def compile_bench(name, top, sources):
    for source in sources:
        if not Path(source).is_file():
            raise RunError(f"{name}: {source} is missing")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{name.replace(' ', '_')}.vvp"
    image.unlink(missing_ok=True)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
                                capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{name}: iverilog could not start ({error.strerror})")

    sorry = 0
    messages = []
    for line in (result.stdout + result.stderr).splitlines():
        if KIT_SORRY.search(line):
            sorry += 1
        elif line.strip():
            messages.append(line)
    if result.returncode != 0 or messages or not image.is_file():
        shown = messages[:10] + ([f"... and {len(messages) - 10} more"] if len(messages) > 10 else [])
        raise RunError(f"{name}: iverilog exited {result.returncode} with {len(messages)} messages\n"
                       + "\n".join(shown))
    return image, sorry


def run_bench(name, image, plusargs=()):
    try:
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{name}: vvp could not start ({error.strerror})")
    return read_output(name, result.returncode, result.stdout, result.stderr)


def read_output(name, returncode, stdout, stderr):
    """Every line that a bench printed, its failure count and its own counts."""
    summary = {"failures": None, "checks": None, "finished": False, "fail_lines": [],
               "counts": {}, "cases": []}
    unparsed = []
    for line in stdout.splitlines():
        if match := re.fullmatch(r"case (.+)", line):
            summary["cases"].append(match.group(1))
        elif match := re.fullmatch(r"FAIL (.+)", line):
            summary["fail_lines"].append(match.group(1))
        elif match := re.fullmatch(r"checks (\d+)", line):
            summary["checks"] = int(match.group(1))
        elif match := re.fullmatch(r"count (\w+) (\d+)", line):
            summary["counts"][match.group(1)] = int(match.group(2))
        elif (match := re.fullmatch(r"failures = (\d+)", line)) and summary["failures"] is None:
            summary["failures"] = int(match.group(1))
        elif FINISH.fullmatch(line):
            summary["finished"] = True
        else:
            unparsed.append(line)

    problems = []
    if returncode != 0:
        problems.append(f"vvp exited {returncode}")
    if stderr.strip():
        problems.append("vvp wrote to stderr:\n" + stderr.strip())
    if unparsed:
        problems.append("lines the script does not read:\n" + "\n".join(unparsed[:10]))
    if summary["failures"] is None:
        problems.append("no failure count printed")
    elif summary["failures"] != len(summary["fail_lines"]):
        problems.append(f"{summary['failures']} failures counted but {len(summary['fail_lines'])} listed")
    if not summary["checks"]:
        problems.append("no check was made")
    if not summary["finished"]:
        problems.append("the bench did not reach $finish")
    if problems:
        raise RunError(f"{name}: " + "\n".join(problems))
    return summary


def bench(args):
    runs = []
    gates = gate_sources()
    for view, sequencer in (("rtl", RTL), ("gate", gates)):
        sources = HARNESS + ["tb/seqbench.sv"] + MODEL + sequencer
        runs.append((f"{view} bench", "seqbench", sources, [[]]))
        sources = HARNESS + ["tb/seq_reset.sv"] + MODEL + sequencer
        runs.append((f"{view} reset", "seq_reset", sources,
                     [[f"+variant={variant}"] for variant in range(4)]))

    total = 0
    for name, top, sources, variants in runs:
        image, sorry = compile_bench(name, top, sources)
        if sorry:
            print(f"{name}: iverilog skipped {sorry} ifnone timing arcs of the kit's cell models")
        for plusargs in variants:
            label = " ".join([name, *[arg.lstrip("+") for arg in plusargs]])
            summary = run_bench(label, image, plusargs)
            for line in summary["fail_lines"]:
                print(f"{label}: FAIL {line}")
            print(f"{label}: {summary['failures']} failed of {summary['checks']} checks "
                  f"in {len(summary['cases'])} cases")
            total += summary["failures"]
    print(f"failures = {total}")
    return 0


def record(args):
    sources = HARNESS + ["tb/model_record.sv"] + MODEL + RTL
    image, _ = compile_bench("model record", "model_record", sources)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary = run_bench("model record", image, [f"+seed={args.seed}", f"+accesses={args.accesses}"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    for line in summary["fail_lines"]:
        print(f"model record: FAIL {line}")
    counts = summary["counts"]
    print(f"model record, seed {args.seed}, RTL sequencer")
    for key in ("accesses", "reads", "writes", "reads_checked", "refused", "sleep_requests",
                "power_downs", "wake_ups", "withdrawn_e1", "withdrawn_e2", "late_releases",
                "clock_holds_active", "clock_holds_asleep"):
        if key not in counts:
            raise RunError(f"model record: no count of {key}")
        print(f"  {key.replace('_', ' ')}: {counts[key]}")
    print(f"  checks: {summary['checks']}")
    print(f"  failures: {summary['failures']}")
    print(f"  vvp CPU time: {cpu:.2f} s")
    if counts["accesses"] < args.accesses:
        raise RunError(f"model record: {counts['accesses']} accesses, short of {args.accesses}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true",
                        help="run the model's long record instead of the bench")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--accesses", type=int, default=10000)
    args = parser.parse_args(argv[1:])

    os.chdir(ROOT)
    try:
        return record(args) if args.record else bench(args)
    except RunError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
