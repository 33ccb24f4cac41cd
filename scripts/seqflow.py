#!/usr/bin/env python3
"""Run the stock ORFS flow on sm_seq and print its slack and routing violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow" / "sm_seq"
RUN_DIR = ROOT / "build" / "seqflow"
NETLIST = ROOT / "build" / "seq" / "sm_seq.v"
PLATFORM = "ihp-sg13g2"
DESIGN = "sm_seq"

# Liberty corners of the platform, timed one at a time
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FIGURE = re.compile(r"^seqflow_(\w+) = (\S+)$")

# Gate-level Verilog as Yosys and OpenROAD write it
OUTPUT_DECLARATION = re.compile(r"^\s*output\s+(\w+)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+|[\w\[\]]+)\s*\)")
CELL_OUTPUTS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO"}


class FlowError(Exception):
    pass


def core_count():
    if os.environ.get("NUM_CORES"):
        return os.environ["NUM_CORES"]
    return subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()


def flow_env(flow_home):
    env = dict(os.environ)
    env["FLOW_HOME"] = str(flow_home)
    env["NUM_CORES"] = core_count()
    # yosys' abc hangs when TMPDIR is long and TERM is unset
    env["TMPDIR"] = "/tmp"
    return env


def run_flow(flow_home, env):
    log = RUN_DIR / "flow.log"
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={RUN_DIR}"]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=RUN_DIR, env=env, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed (exit %d), last lines of %s:\n%s"
                        % (result.returncode, log.relative_to(ROOT), "\n".join(tail)))


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing or empty: {path.relative_to(ROOT)}")
    return path


def corner_slack(flow_home, env, results, corner, library):
    env = dict(env)
    env.update(
        SEQFLOW_ODB=str(need(results / "6_final.odb")),
        SEQFLOW_SPEF=str(need(results / "6_final.spef")),
        SEQFLOW_SDC=str(need(FLOW_DIR / "constraint.sdc")),
        SEQFLOW_LIBS=str(need(flow_home / "platforms" / PLATFORM / "lib" / library)),
        SEQFLOW_CORNER=corner,
    )
    log = RUN_DIR / f"slack_{corner}.log"
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / "report_slack.tcl")]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=RUN_DIR, env=env, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"slack report at {corner} failed (exit {result.returncode}), see {log.relative_to(ROOT)}")
    try:
        return read_slack(text, corner)
    except FlowError as error:
        raise FlowError(f"{error} ({log.relative_to(ROOT)})")


def read_slack(text, corner):
    """Setup and hold slack from the log of report_slack.tcl at one corner."""
    # OpenSTA's own complaints void the figures
    problems = [line for line in text.splitlines() if re.match(r"^\[?(ERROR|WARNING)", line)]
    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.S | re.M)
    if setup_check is None:
        raise FlowError(f"no check_setup section in the slack report at {corner}")
    problems += [line for line in setup_check.group(1).splitlines() if line.strip()]
    if problems:
        raise FlowError(f"slack report at {corner} is not clean:\n" + "\n".join(problems[:20]))

    # Every driver must carry the extracted parasitics
    annotation = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers\.$", text, re.M)
    if len(annotation) != 2 or any(int(count) for count in annotation):
        raise FlowError(f"the SPEF does not cover every net at {corner}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise FlowError(f"seqflow_{match.group(1)} is printed twice at {corner}")
            figures[match.group(1)] = match.group(2)
    if figures.get("corner") != corner:
        raise FlowError(f"slack report at {corner} names no corner or another one")
    slacks = {}
    for name in ("setup_slack", "hold_slack"):
        try:
            slacks[name] = float(figures[name])
        except (KeyError, ValueError):
            raise FlowError(f"no readable {name} at {corner}")
        # OpenSTA reports a path-less design with an infinite or huge slack
        if not math.isfinite(slacks[name]) or abs(slacks[name]) > 1e6:
            raise FlowError(f"{name} at {corner} is {figures[name]}: nothing was timed")
    return slacks


def output_drivers(text):
    """The cell type and instance that drive each output port of a flat gate netlist."""
    ports = OUTPUT_DECLARATION.findall(text)
    if not ports:
        raise FlowError("the netlist declares no output")
    drivers = {port: [] for port in ports}
    for cell, name, body in INSTANCE.findall(text):
        for pin, net in CONNECTION.findall(body):
            if pin in CELL_OUTPUTS and net in drivers:
                drivers[net].append((cell, name.lstrip("\\")))
    for port, found in drivers.items():
        if len(found) != 1:
            raise FlowError(f"output {port} has {len(found)} drivers in the netlist")
    return {port: found[0] for port, found in drivers.items()}


def compare_drivers(synthesised, routed):
    """Every output must leave the routed block from the cell that smiora simulates."""
    ours = output_drivers(synthesised)
    theirs = output_drivers(routed)
    if set(ours) != set(theirs):
        raise FlowError(f"the routed block has outputs {sorted(theirs)}, the netlist {sorted(ours)}")
    changed = [f"{port}: {ours[port][0]} {ours[port][1]} became {theirs[port][0]} {theirs[port][1]}"
               for port in sorted(ours) if ours[port] != theirs[port]]
    if changed:
        raise FlowError("the flow changed output drivers that smiora simulates:\n" + "\n".join(changed))
    return ours


def drc_count(reports, logs):
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing: {report.relative_to(ROOT)}")
    metrics = need(logs / "5_2_route.json")
    try:
        return count_violations(report.read_text(errors="replace"), metrics.read_text())
    except FlowError as error:
        raise FlowError(f"{error} ({metrics.relative_to(ROOT)})")


def count_violations(report, metrics):
    """Detailed-route DRC and antenna counts; the report and the metrics must agree."""
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("violation type"))
    try:
        data = json.loads(metrics)
        routed = int(data["detailedroute__route__drc_errors"])
        antenna = int(data["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable route metrics: {error!r}")
    if routed < 0 or antenna < 0:
        raise FlowError("negative violation count in the route metrics")
    if routed != listed:
        raise FlowError(f"the router's metrics count {routed} DRC violations and its report lists {listed}")
    return routed, antenna


def main():
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {flow_home}")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # The flow starts from our own synthesis, the netlist that smiora simulates
    need(NETLIST)

    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)
    env = flow_env(flow_home)
    run_flow(flow_home, env)

    tail = Path(PLATFORM) / DESIGN / "base"
    results = RUN_DIR / "results" / tail
    reports = RUN_DIR / "reports" / tail
    logs = RUN_DIR / "logs" / tail

    slacks = {corner: corner_slack(flow_home, env, results, corner, library)
              for corner, library in CORNERS.items()}
    routed, antenna = drc_count(reports, logs)
    drivers = compare_drivers(NETLIST.read_text(), need(results / "6_final.v").read_text())

    for corner, values in slacks.items():
        print(f"# {corner}: setup {values['setup_slack']:.4f} ns, hold {values['hold_slack']:.4f} ns")
    print(f"# detailed route DRC {routed}, antenna nets {antenna}")
    print("# output drivers as synthesised: "
          + ", ".join(f"{port} {cell}" for port, (cell, _) in sorted(drivers.items())))
    print(f"setup_slack_ns = {min(v['setup_slack'] for v in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(v['hold_slack'] for v in slacks.values()):.4f}")
    print(f"violations = {routed + antenna}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.SubprocessError, OSError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        sys.exit(1)
