"""Read access of the real-number model, fitted to the corner's block simulations."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from smiora.access import access_times
from smiora.waves import DataError, crossings, fail, load, report, supply

ROOT = Path(__file__).resolve().parent.parent
ROW = 15
COLUMN = 15

# The project's cells that the block decks instantiate, all but the array
CELLS = [
    "spice/smiora.spice",
    "spice/sm_ctrl.spice",
    "spice/sm_rowdec.spice",
    "build/seq/sm_seq.spice",
    "build/xschem/sm_rowassist.spice",
    "build/xschem/sm_wldec.spice",
    "build/xschem/sm_wdrv.spice",
    "build/xschem/sm_sense.spice",
    "build/xschem/sm_header.spice",
    "build/xschem/sm_retention.spice",
    "build/xschem/sm_isodrv.spice",
    "build/xschem/sm_wwlboost.spice",
]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such command|undefined parameter|can't find", re.I | re.M)
_CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


# Cut of the extracted array

def cut_array(text, row=ROW, column=COLUMN, name="sm_array_cut"):
    """Row `row` and column `column` of the extracted sm_array, with the same ports.

    A device is kept when one of its nets belongs to a kept cell, to the column's precharge,
    or is the row's RWL or the column's RBL or SO. A coupling capacitor to a net that was not
    kept goes to VSS instead."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    header = next((line for line in lines if line.lower().startswith(".subckt sm_array ")), None)
    if header is None:
        raise DataError("no .subckt sm_array in the extracted netlist")
    ports = header.split()[2:]
    port_set = set(ports)
    if "VSS" not in port_set:
        raise DataError("the extracted sm_array has no VSS port")

    own = re.compile(rf"^(xcell_{row}_\d+_|xcell_\d+_{column}_|xpre{column}_)")
    group_ports = {f"RWL{row}", f"RBL{column}", f"SO{column}"}
    missing = group_ports - port_set
    if missing:
        raise DataError(f"the extracted sm_array lacks the ports {' '.join(sorted(missing))}")

    def kept(net):
        return bool(own.match(net)) or net in group_ports

    devices, capacitors = [], []
    body = lines[lines.index(header) + 1:]
    if not body or not body[-1].lower().startswith(".ends"):
        raise DataError("the extracted sm_array does not end with .ends")
    for line in body[:-1]:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            if len(fields) < 6:
                raise DataError(f"short device line: {line}")
            nets = fields[1:5]
            if any(kept(net) for net in nets):
                foreign = [net for net in nets if net not in port_set and not kept(net)]
                if foreign:
                    raise DataError(f"kept device {fields[0]} reaches nets outside the cut: {' '.join(foreign)}")
                devices.append(line)
        elif kind == "C":
            if len(fields) != 4:
                raise DataError(f"capacitor line not of the form Cname a b value: {line}")
            a, b = fields[1], fields[2]
            if kept(a) or kept(b):
                a = a if a in port_set or kept(a) else "VSS"
                b = b if b in port_set or kept(b) else "VSS"
                if a != b:
                    capacitors.append(f"{fields[0]} {a} {b} {fields[3]}")
        else:
            raise DataError(f"unexpected element in the extracted sm_array: {line}")

    cells = {match.group(1) for line in devices for match in re.finditer(r"\b(xcell_\d+_\d+)_", line)}
    expected = 16 + 16 - 1
    if len(cells) != expected:
        raise DataError(f"the cut holds {len(cells)} cells, expected {expected}")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *devices, *capacitors, f".ends {name}", ""])


# Runs

def project_cells(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    paths = [ROOT / name for name in CELLS] + [kit]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise DataError(f"missing cell netlists (run make all): {' '.join(missing)}")
    (folder / "model_cells.spice").write_text("".join(f".include {path}\n" for path in paths))


def ngspice(folder, deck):
    """Run one deck in the folder, and return its CPU seconds."""
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DataError(f"ngspice exited {result.returncode} on {deck} (see {log})")
    errors = _ERROR.findall(text)
    if errors:
        raise DataError(f"ngspice reported an error on {deck} (see {log})")
    cpu = _CPU.findall(text)
    if not cpu:
        raise DataError(f"{log}: no rusage line")
    return sum(float(value) for value in cpu)


# Block figures

def first_after(time, signal, level, edge, after, before):
    hits = crossings(time, signal, level, edge)
    hits = hits[(hits > after) & (hits < before)]
    if not hits.size:
        raise DataError(f"no {edge} through {level:.3f} V between {after * 1e9:.2f} and {before * 1e9:.2f} ns")
    return hits[0]


def mean_over(voltage, current, low, high):
    """Mean of a current over the voltage range from low to high."""
    order = np.argsort(voltage)
    voltage, current = np.asarray(voltage)[order], np.asarray(current)[order]
    if low < voltage[0] or high > voltage[-1] + 1e-3:
        raise DataError(f"sweep from {voltage[0]:.3f} to {voltage[-1]:.3f} V does not cover {low:.3f} to {high:.3f} V")
    grid = np.linspace(low, min(high, voltage[-1]), 201)
    return float(np.mean(np.interp(grid, voltage, current)))


def trip_voltage(sweep, output, vdd):
    """Input at which the sense output crosses half the supply, falling as the input rises."""
    hits = crossings(sweep, output, vdd / 2, "fall")
    if hits.size != 1:
        raise DataError(f"the sense output crosses VDD/2 {hits.size} times in the trip sweep, expected once")
    return float(hits[0])


def rbl_capacitance(time, voltage, current, high, low):
    """Charge drawn from the RBL between `high` and `low`, over the swing."""
    time, voltage, current = map(np.asarray, (time, voltage, current))
    start = crossings(time, voltage, high - 1e-3, "fall")
    end = crossings(time, voltage, low, "fall")
    if not start.size or not end.size or end[0] <= start[0]:
        raise DataError(f"the RBL ramp does not pass from {high:.3f} to {low:.3f} V")
    inside = (time > start[0]) & (time < end[0])
    grid = np.concatenate(([start[0]], time[inside], [end[0]]))
    charge = np.trapezoid(np.interp(grid, time, current), grid)
    if charge <= 0:
        raise DataError("the RBL gave up no charge on its ramp")
    return charge / (high - 1e-3 - low)


def column_figures(folder, vdd):
    cell = load(folder / "model_cell.dat", transient=False)
    keeper = load(folder / "model_keeper.dat", transient=False)
    trip = load(folder / "model_trip.dat", transient=False)
    charge = load(folder / "model_charge.dat", transient=True)

    v_trip = trip_voltage(trip.scale, trip["so_trip"], vdd)
    i_cell = mean_over(cell.scale, cell["i_cell"], v_trip, vdd)
    i_keeper = mean_over(keeper.scale, keeper["i_keeper"], v_trip, vdd)
    c_rbl = rbl_capacitance(charge.scale, charge["rbl15"], charge["i_rbl"], vdd, v_trip)
    if i_cell <= 0 or i_keeper < 0:
        raise DataError(f"read current {i_cell:.3g} A and keeper current {i_keeper:.3g} A are not a discharge")
    return {"v_trip_v": v_trip, "i_cell_ua": i_cell * 1e6, "i_keeper_ua": i_keeper * 1e6,
            "c_rbl_ff": c_rbl * 1e15}


def read_edges(waves, vdd):
    """The rising edges of the read block: R1, the read of 1 and the read of 0."""
    rises = crossings(waves.scale, waves["clk"], vdd / 2, "rise")
    if rises.size < 4:
        raise DataError(f"{waves.path}: {rises.size} rising clock edges, expected 4")
    return rises[1], rises[2], rises[3]


def read_levels(waves, vdd, period=10e-9):
    """RWL's high level and VDDP while the read of 0 discharges the RBL."""
    time = waves.scale
    zero = read_edges(waves, vdd)[2]
    up = first_after(time, waves["rwl15"], vdd / 2, "rise", zero, zero + period)
    window = (time > up + 0.3e-9) & (time < up + 1.3e-9)
    if np.count_nonzero(window) < 3:
        raise DataError(f"{waves.path}: too few points while RWL15 is high")
    return float(np.median(waves["rwl15"][window])), float(np.median(waves["vddp"][window]))


def read_figures(waves, vdd, v_rwl, v_trip, period=10e-9):
    """Stage delays of the read block: RWL up at R1 and on a plain read, the latch enable,
    the sense inverter from the trip, and the Q stage."""
    time = waves.scale
    middle = vdd / 2
    wake, one, zero = read_edges(waves, vdd)

    def at(name, edge, start, level=middle):
        return first_after(time, waves[name], level, edge, start, start + period)

    rwl_wake = at("rwl15", "rise", wake, 0.9 * v_rwl)
    len_one, q_one = at("len", "rise", one), at("q15", "rise", one)
    rwl, length = at("rwl15", "rise", zero, 0.9 * v_rwl), at("len", "rise", zero)
    trip, sense = at("rbl15", "fall", zero, v_trip), at("so15", "rise", zero)
    q_zero = at("q15", "fall", zero)
    return {
        "t_decode_ns": (rwl - zero) * 1e9,
        "t_decode_wake_ns": (rwl_wake - wake) * 1e9,
        "t_len_ns": (length - zero) * 1e9,
        "t_sense_ns": (sense - trip) * 1e9,
        "t_q_fall_ns": (q_zero - max(sense, length)) * 1e9,
        "t_q_rise_ns": (q_one - len_one) * 1e9,
        "t_rbl_read_ns": (trip - rwl) * 1e9,
    }


# The model in Icarus

MODEL_PARAMETERS = ["t_decode_ns", "t_decode_wake_ns", "vdd_v", "c_rbl_ff", "i_cell_ua", "i_keeper_ua",
                    "v_trip_v", "t_sense_ns", "t_len_ns", "t_q_fall_ns", "t_q_rise_ns"]


def run_model(folder, parameters):
    sources = [ROOT / "rtl/sm_seq.sv", ROOT / "rtl/smiora_model.sv", ROOT / "tb/model_access_tb.sv"]
    binary = folder / "model_access.vvp"
    defines = [f"-Pmodel_access_tb.{name}={parameters[name]:.9g}" for name in MODEL_PARAMETERS]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *defines, *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise DataError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "model_access.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^tca_model_ns = ([0-9.eE+-]+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise DataError(f"the model's access bench failed (see {folder / 'model_access.log'})")
    return float(found[0])


def rbl_discharge_ns(parameters):
    """The model's own equation, for the printout."""
    p = parameters
    return p["c_rbl_ff"] * (p["vdd_v"] - p["v_trip_v"]) / (p["i_cell_ua"] - p["i_keeper_ua"])


# Reference: the read block's own clock-to-Q on the read of 0

def reference_access_ns(folder, waves, vdd):
    """CLK to Q15 on the read of 0 that follows the read of 1, as the access bench takes tca.

    At ss this agreed with the access bench on the whole macro within 0.8 % (doc/model.md), so
    the whole-macro run is no longer repeated at every corner."""
    zero = read_edges(waves, vdd)[2]
    times = access_times(folder / "model_read.dat", zero - 1e-12, vdd)
    if set(times) != {15}:
        raise DataError(f"model_read.dat holds q bits {sorted(times)}, expected q15 alone")
    return times[15] * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="smiora.model", description=__doc__)
    parser.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = supply(args.vdd)
        # signoff's own start-up file gives ngspice one thread and the kit's device models
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
            if not os.environ.get(name):
                raise DataError(f"{name} is not set (the bench runs under signoff)")
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])

        # decks and their includes
        shutil.copy(os.environ["SIGNOFF_HEADER"], folder / "model_header.spice")
        project_cells(folder)
        (folder / "model_cut.spice").write_text(cut_array(netlist.read_text()))
        for deck in ("model_column.sp", "model_read.sp"):
            shutil.copy(ROOT / "benches" / deck, folder / deck)

        # blocks, then the fit: the read block sets the levels that the column block uses
        cpu = ngspice(folder, "model_read.sp")
        read = load(folder / "model_read.dat", transient=True)
        v_rwl, v_ddp = read_levels(read, vdd)
        (folder / "model_levels.spice").write_text(f".param v_rwl={v_rwl:.6f} v_ddp={v_ddp:.6f}\n")
        cpu += ngspice(folder, "model_column.sp")
        parameters = {"vdd_v": vdd, **column_figures(folder, vdd)}
        parameters.update(read_figures(read, vdd, v_rwl, parameters["v_trip_v"]))
        tca_model = run_model(folder, parameters)

        # transistors
        tca = reference_access_ns(folder, read, vdd)

        figures = {name: parameters[name] for name in MODEL_PARAMETERS}
        figures["v_rwl_v"], figures["v_ddp_v"] = v_rwl, v_ddp
        figures["t_rbl_read_ns"] = parameters["t_rbl_read_ns"]
        figures["t_rbl_model_ns"] = rbl_discharge_ns(parameters)
        figures["tca_model_ns"] = tca_model
        figures["tca_ns"] = tca
        figures["access_error_pct"] = abs(tca_model - tca) / tca * 100
        figures["blocks_cpu_s"] = cpu
        report(figures)
    except DataError as error:
        return fail("smiora.model", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
