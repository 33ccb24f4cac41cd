import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("seqflow", ROOT / "scripts" / "seqflow.py")
seqflow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqflow)


def read(cases, name):
    return (cases / "seqflow" / name).read_text()


def test_clean_corner(cases):
    slacks = seqflow.read_slack(read(cases, "clean_slow.log"), "slow")
    assert slacks == {"setup_slack": pytest.approx(0.154), "hold_slack": pytest.approx(0.1767)}


def test_negative_slack_keeps_its_sign(cases):
    slacks = seqflow.read_slack(read(cases, "negative_fast.log"), "fast")
    assert slacks["hold_slack"] == pytest.approx(-0.042)
    assert slacks["setup_slack"] == pytest.approx(0.6431)


@pytest.mark.parametrize("case, corner, message", [
    ("unannotated.log", "slow", "SPEF"),
    ("unconstrained.log", "slow", "unconstrained endpoint"),
    ("sta_warning.log", "slow", "STA-0366"),
    ("no_check_setup.log", "slow", "check_setup"),
    ("garbled.log", "slow", "setup_slack"),
    ("no_hold.log", "slow", "hold_slack"),
    ("untimed.log", "slow", "nothing was timed"),
    ("other_corner.log", "slow", "corner"),
    ("clean_slow.log", "fast", "corner"),
    ("twice.log", "slow", "twice"),
])
def test_bad_slack_report_fails(cases, case, corner, message):
    with pytest.raises(seqflow.FlowError, match=message):
        seqflow.read_slack(read(cases, case), corner)


def test_empty_slack_report_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.read_slack("", "slow")


def test_violations_counted(cases):
    assert seqflow.count_violations(read(cases, "drc_two.rpt"), read(cases, "route_two.json")) == (2, 1)
    assert seqflow.count_violations(read(cases, "drc_none.rpt"), read(cases, "route_clean.json")) == (0, 0)


@pytest.mark.parametrize("report, metrics, message", [
    ("drc_two.rpt", "route_clean.json", "report lists 2"),
    ("drc_none.rpt", "route_two.json", "count 2"),
    ("drc_none.rpt", "route_no_antenna.json", "antenna"),
    ("drc_none.rpt", "route_cut.json", "unreadable"),
])
def test_bad_route_reports_fail(cases, report, metrics, message):
    with pytest.raises(seqflow.FlowError, match=message):
        seqflow.count_violations(read(cases, report), read(cases, metrics))


def test_output_drivers_kept(cases):
    drivers = seqflow.compare_drivers(read(cases, "gates_synth.v"), read(cases, "gates_routed.v"))
    assert drivers == {"ISO": ("sg13g2_nor2_1", "_3_"), "HDR_OFF": ("sg13g2_buf_8", "header_driver")}


@pytest.mark.parametrize("routed, message", [
    ("gates_resized.v", "ISO: sg13g2_nor2_1 _3_ became sg13g2_nor2_2 _3_"),
    ("gates_port_buffer.v", "HDR_OFF: sg13g2_buf_8 header_driver became sg13g2_buf_16 output2"),
    ("gates_two_drivers.v", "ISO has 2 drivers"),
    ("gates_undriven.v", "HDR_OFF has 0 drivers"),
])
def test_changed_output_drivers_fail(cases, routed, message):
    with pytest.raises(seqflow.FlowError, match=message):
        seqflow.compare_drivers(read(cases, "gates_synth.v"), read(cases, routed))


def test_netlist_without_outputs_fails():
    with pytest.raises(seqflow.FlowError, match="no output"):
        seqflow.output_drivers("module empty(A);\n  input A;\nendmodule\n")
