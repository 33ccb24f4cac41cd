import numpy as np
import pytest

from smiora import model
from smiora.waves import DataError, load

VDD = 1.08


# Cut of the extracted array

def extracted(rows=16, columns=16, tail=".ends sm_array"):
    ports = ([f"WWL{i}" for i in range(16)] + [f"RWL{i}" for i in range(16)] + [f"VDDCELL{i}" for i in range(16)]
             + [f"WBL{i}" for i in range(16)] + [f"RBL{i}" for i in range(16)] + [f"SO{i}" for i in range(16)]
             + ["PCREQ", "ISO", "VDDP", "VSSL", "VSS"])
    lines = ["* sm_array, extracted by Magic", ".subckt sm_array " + " ".join(ports)]
    number = 0
    for row in range(rows):
        for column in range(columns):
            cell = f"xcell_{row}_{column}"
            lines.append(f"X{number} RBL{column} RWL{row} {cell}_n VSS sg13_lv_nmos w=0.4u l=0.13u")
            lines.append(f"X{number + 1} {cell}_qb {cell}_q VDDCELL{row} VDDCELL{row} sg13_lv_pmos w=0.3u l=0.5u")
            lines.append(f"X{number + 2} {cell}_q {cell}_qb VSSL VSS sg13_lv_nmos w=0.15u l=0.13u")
            number += 3
    for column in range(columns):
        lines.append(f"X{number} RBL{column} xpre{column}_pcg VDDP VDDP sg13_lv_pmos w=1u l=0.13u")
        lines.append(f"X{number + 1} VDDP SO{column} RBL{column} VDDP sg13_lv_pmos w=0.15u l=0.13u")
        number += 2
    lines += ["Cw0 RBL15 xcell_15_15_n 3.5e-17",     # inside the cut
              "Cw1 RBL14 xcell_15_15_qb 1e-18",       # a port and a kept net
              "Cw2 xcell_3_4_q xcell_15_15_q 2e-18",  # a net outside the cut, to VSS
              "Cw3 xcell_3_4_q xcell_3_5_q 2e-18",    # nothing kept
              "Cw4 RBL3 RBL4 1e-18"]                  # nothing kept
    lines.append(tail)
    return "\n".join(lines) + "\n"


def test_cut_keeps_row_and_column():
    text = model.cut_array(extracted())
    devices = [line for line in text.splitlines() if line.startswith("X")]
    # 31 cells with three devices each, and the column's precharge and keeper
    assert len(devices) == 31 * 3 + 2
    assert any("RWL15 xcell_15_0_n" in line for line in devices)
    assert any("RWL0 xcell_0_15_n" in line for line in devices)
    assert any("xcell_15_0_qb VSSL VSS" in line for line in devices)
    assert not any("xcell_14_14" in line for line in devices)
    assert not any("SO14" in line for line in devices)
    assert text.splitlines()[0].startswith(".subckt sm_array_cut WWL0 ")
    assert text.strip().endswith(".ends sm_array_cut")


def test_cut_sends_foreign_coupling_to_ground():
    caps = [line for line in model.cut_array(extracted()).splitlines() if line.startswith("C")]
    assert "Cw0 RBL15 xcell_15_15_n 3.5e-17" in caps
    assert "Cw1 RBL14 xcell_15_15_qb 1e-18" in caps
    assert "Cw2 VSS xcell_15_15_q 2e-18" in caps
    assert len(caps) == 3


def test_cut_needs_every_cell():
    with pytest.raises(DataError, match="15 cells"):
        model.cut_array(extracted(rows=15))


def test_cut_refuses_a_device_reaching_another_cell():
    with pytest.raises(DataError, match="outside the cut: xcell_3_4_q"):
        model.cut_array(extracted().replace("X0 RBL0 RWL0 xcell_0_0_n", "X0 xcell_3_4_q RWL15 xcell_0_0_n"))


@pytest.mark.parametrize("text, message", [
    (extracted(tail=""), "does not end with .ends"),
    (extracted().replace(".subckt sm_array", ".subckt other"), "no .subckt sm_array"),
    (extracted().replace("Cw4 RBL3 RBL4 1e-18", "R1 RBL3 RBL4 10"), "unexpected element"),
    (extracted().replace("Cw4 RBL3 RBL4 1e-18", "Cw4 RBL3 1e-18"), "not of the form"),
])
def test_cut_rejects_garbled_netlists(text, message):
    with pytest.raises(DataError, match=message):
        model.cut_array(text)


# Column block

def test_mean_over_a_linear_current():
    voltage = np.linspace(0, VDD, 109)
    current = 10e-6 + 20e-6 * voltage
    # mean of a straight line over 0.5 .. 1.0 V is its value at 0.75 V
    assert model.mean_over(voltage, current, 0.5, 1.0) == pytest.approx(25e-6, rel=1e-6)
    assert model.mean_over(voltage[::-1], current[::-1], 0.5, 1.0) == pytest.approx(25e-6, rel=1e-6)


def test_mean_over_needs_the_whole_range():
    voltage = np.linspace(0.6, VDD, 50)
    with pytest.raises(DataError, match="does not cover"):
        model.mean_over(voltage, voltage * 1e-6, 0.5, 1.0)


def test_trip_voltage_of_an_inverter():
    sweep = np.linspace(0, VDD, 541)
    output = VDD / 2 * (1 - np.tanh((sweep - 0.6) / 0.03))
    assert model.trip_voltage(sweep, output, VDD) == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("output", [
    np.full(541, VDD),                                          # never trips
    VDD / 2 * (1 + np.tanh((np.linspace(0, VDD, 541) - 0.6) / 0.03)),  # rises: a buffer
])
def test_trip_voltage_rejects_a_wrong_curve(output):
    with pytest.raises(DataError):
        model.trip_voltage(np.linspace(0, VDD, 541), output, VDD)


def test_rbl_capacitance_of_a_ramp():
    # 20 fF pulled down at 1 V/ns from VDD after 1 ns: 20 uA while it moves
    time = np.linspace(0, 2.2e-9, 441)
    voltage = np.clip(VDD - 1e9 * np.clip(time - 1e-9, 0, None), 0, None)
    current = np.where((time > 1e-9) & (voltage > 0), 20e-6, 0.0)
    assert model.rbl_capacitance(time, voltage, current, VDD, 0.55) == pytest.approx(20e-15, rel=0.02)
    assert model.rbl_capacitance(time, voltage, 2 * current, VDD, 0.55) == pytest.approx(40e-15, rel=0.02)


def test_rbl_capacitance_needs_the_swing():
    time = np.linspace(0, 2e-9, 401)
    voltage = VDD - 0.2e9 * time
    with pytest.raises(DataError, match="does not pass"):
        model.rbl_capacitance(time, voltage, np.full(401, 4e-6), VDD, 0.55)


# Read block

def read_table(path, len_delay=0.925e-9, so_at=36.1e-9, q_fall_at=36.3e-9, stop=40e-9, q_bounce=None):
    """Rising clock edges at 5, 15, 25 and 35 ns. Edges are 50 ps ramps, named here by their
    50 % points: RWL up 0.5 ns after the edge at 35 ns (0.8 ns at R1) at 0.98 VDD, LEN
    len_delay after every edge, RBL falling at 1.35 V/ns once RWL is at 90 %, Q rising at
    26.2 ns on the read of 1."""
    time = np.arange(0, stop, 10e-12)
    edge = 50e-12

    def step(middle):
        return np.clip((time - middle) / edge + 0.5, 0, 1)

    def pulse(middles, width):
        return sum(step(middle) - step(middle + width) for middle in middles)

    clk = VDD * pulse([5e-9, 15e-9, 25e-9, 35e-9], 5e-9)
    rwl = 0.98 * VDD * pulse([15.8e-9, 35.5e-9], 4e-9)
    length = VDD * pulse([start + len_delay for start in (5e-9, 15e-9, 25e-9, 35e-9)], 4e-9)
    rbl = np.clip(VDD - 1.35e9 * np.clip(time - 35.52e-9, 0, None), 0, VDD)
    so = VDD * step(so_at)
    q = VDD * (step(26.2e-9) - step(q_fall_at))
    if q_bounce is not None:
        q += VDD * (step(q_bounce) - step(q_bounce + 0.2e-9))
    vddp = np.full_like(time, 0.99 * VDD)
    columns = ["time", "v(clk)", "v(iso)", "v(vddp)", "v(rwl15)", "v(rbl15)", "v(so15)", "v(len)", "v(q15)"]
    table = np.column_stack([time, clk, np.zeros_like(time), vddp, rwl, rbl, so, length, q])
    np.savetxt(path, table, header=" ".join(columns), comments="")
    return path


TRIP = VDD - 0.54    # the RBL falls through it 0.4 ns after RWL is at 90 %


def test_read_figures_of_known_edges(tmp_path):
    waves = load(read_table(tmp_path / "model_read.dat"), transient=True)
    v_rwl, v_ddp = model.read_levels(waves, VDD)
    assert v_rwl == pytest.approx(0.98 * VDD, rel=1e-3)
    assert v_ddp == pytest.approx(0.99 * VDD, rel=1e-3)
    figures = model.read_figures(waves, VDD, v_rwl, TRIP)
    # RWL reaches 90 % of its level 20 ps after its 50 % point
    assert figures["t_decode_ns"] == pytest.approx(0.52, abs=2e-3)
    assert figures["t_decode_wake_ns"] == pytest.approx(0.82, abs=2e-3)
    assert figures["t_len_ns"] == pytest.approx(0.925, abs=2e-3)
    assert figures["t_rbl_read_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["t_sense_ns"] == pytest.approx(36.1 - 35.92, abs=2e-3)
    assert figures["t_q_fall_ns"] == pytest.approx(0.2, abs=2e-3)
    assert figures["t_q_rise_ns"] == pytest.approx(26.2 - 25.925, abs=2e-3)


def test_q_stage_from_the_later_of_sense_and_latch(tmp_path):
    # LEN at 36.2 ns after SO at 36.1 ns, Q at 36.5 ns: 0.3 ns from LEN, not 0.4 ns from SO
    waves = load(read_table(tmp_path / "late_len.dat", len_delay=1.2e-9, q_fall_at=36.5e-9), transient=True)
    figures = model.read_figures(waves, VDD, 0.98 * VDD, TRIP)
    assert figures["t_q_fall_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["t_len_ns"] == pytest.approx(1.2, abs=2e-3)
    # SO at 36.3 ns after LEN: 0.2 ns from SO
    waves = load(read_table(tmp_path / "late_so.dat", so_at=36.3e-9, q_fall_at=36.5e-9), transient=True)
    figures = model.read_figures(waves, VDD, 0.98 * VDD, TRIP)
    assert figures["t_q_fall_ns"] == pytest.approx(0.2, abs=2e-3)
    assert figures["t_sense_ns"] == pytest.approx(36.3 - 35.92, abs=2e-3)


def test_reference_is_clock_to_q_on_the_read_of_zero(tmp_path):
    read_table(tmp_path / "model_read.dat", stop=42e-9)
    waves = load(tmp_path / "model_read.dat", transient=True)
    assert model.reference_access_ns(tmp_path, waves, VDD) == pytest.approx(1.3, abs=2e-3)


def test_reference_voided_by_a_second_crossing(tmp_path):
    read_table(tmp_path / "model_read.dat", stop=42e-9, q_bounce=37e-9)
    waves = load(tmp_path / "model_read.dat", transient=True)
    with pytest.raises(DataError, match="crosses 3 times"):
        model.reference_access_ns(tmp_path, waves, VDD)


def test_read_figures_need_q_to_fall(tmp_path):
    waves = load(read_table(tmp_path / "stuck.dat", q_fall_at=45e-9), transient=True)
    with pytest.raises(DataError, match="fall"):
        model.read_figures(waves, VDD, 0.98 * VDD, TRIP)


def test_read_figures_need_four_edges(tmp_path):
    path = read_table(tmp_path / "short.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(DataError, match="rising clock edges"):
        model.read_figures(load(path, transient=True), VDD, 0.98 * VDD, VDD - 0.54)


# The model in Icarus

def parameters(**changes):
    base = {"t_decode_ns": 0.9, "t_decode_wake_ns": 1.7, "vdd_v": VDD, "c_rbl_ff": 24.0, "i_cell_ua": 24.0,
            "i_keeper_ua": 2.4, "v_trip_v": 0.54, "t_sense_ns": 0.3, "t_len_ns": 1.1, "t_q_fall_ns": 0.3,
            "t_q_rise_ns": 0.4}
    base.update(changes)
    return base


def test_model_adds_its_stages(tmp_path):
    # RBL: 24 fF * 0.54 V / 21.6 uA = 0.6 ns; 0.9 + 0.6 + 0.3 = 1.8 ns to SO, then 0.3 ns
    assert model.run_model(tmp_path, parameters()) == pytest.approx(2.1, abs=1e-4)
    # twice the capacitance: 1.2 ns on the RBL
    assert model.run_model(tmp_path, parameters(c_rbl_ff=48.0)) == pytest.approx(2.7, abs=1e-4)


def test_model_waits_for_the_latch(tmp_path):
    # SO at 1.8 ns, the latch opens at 2.0 ns: Q falls 0.3 ns after the latch
    assert model.run_model(tmp_path, parameters(t_len_ns=2.0)) == pytest.approx(2.3, abs=1e-4)


def test_model_refuses_a_keeper_that_holds(tmp_path):
    with pytest.raises(DataError, match="failed"):
        model.run_model(tmp_path, parameters(i_keeper_ua=30.0))


def test_main_needs_signoff(call, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    status, out, err = call(model.main, "--vdd", VDD)
    assert status != 0 and out == ""
    assert "SIGNOFF_DIR is not set" in err
