# ============================================================================
# tests/test_flow_report.py      Violations and slack read from the flow's reports
# ============================================================================

from pathlib import Path

import pytest

from cislane import flow_report
from cislane.spectrum import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_clean_route_counts_nothing():
    log = case("flow_route_clean.log")
    assert flow_report.drc_count("", log) == 0
    assert flow_report.antenna_count(log) == 0


def test_violations_are_counted():
    log = case("flow_route_dirty.log")
    assert flow_report.drc_count(case("flow_route_drc_two.rpt"), log) == 2
    # the last antenna check counts, after the repair
    assert flow_report.antenna_count(log) == 1


def test_report_and_log_must_agree():
    with pytest.raises(MeasurementError):
        flow_report.drc_count(case("flow_route_drc_two.rpt"), case("flow_route_clean.log"))


def test_garbled_drc_report_fails():
    garbled = case("flow_route_drc_two.rpt").replace("bbox =", "box:")
    with pytest.raises(MeasurementError):
        flow_report.drc_count(garbled, case("flow_route_dirty.log"))


def test_cut_drc_report_fails():
    cut = "\n".join(case("flow_route_drc_two.rpt").splitlines()[:4])
    with pytest.raises(MeasurementError):
        flow_report.drc_count(cut, case("flow_route_dirty.log"))


def test_log_without_counts_fails():
    with pytest.raises(MeasurementError):
        flow_report.drc_count("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(MeasurementError):
        flow_report.antenna_count("[INFO DRT-0198] Complete detail routing.\n")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_worst_slack_in_both_orders():
    slow, fast = case("flow_slack_slow.rpt"), case("flow_slack_fast.rpt")
    assert flow_report.worst_slack([slow, fast]) == pytest.approx(-0.2924)
    assert flow_report.worst_slack([fast, slow]) == pytest.approx(-0.2924)


def test_hold_can_be_the_worst():
    slow = "corner slow\nsetup_slack_ns 0.120\nhold_slack_ns 0.310\n"
    fast = "corner fast\nsetup_slack_ns 0.400\nhold_slack_ns -0.035\n"
    assert flow_report.worst_slack([slow, fast]) == pytest.approx(-0.035)
    assert flow_report.worst_slack([fast, slow]) == pytest.approx(-0.035)


def test_missing_corner_fails():
    with pytest.raises(MeasurementError):
        flow_report.worst_slack([case("flow_slack_slow.rpt")])
    with pytest.raises(MeasurementError):
        flow_report.worst_slack([case("flow_slack_slow.rpt"), case("flow_slack_slow.rpt")])


def test_missing_or_garbled_slack_fails():
    with pytest.raises(MeasurementError):
        flow_report.read_slack("corner slow\nsetup_slack_ns 0.12\n")
    with pytest.raises(MeasurementError):
        flow_report.read_slack("corner slow\nsetup_slack_ns 0.12\nhold_slack_ns n/a\n")
    with pytest.raises(MeasurementError):
        flow_report.read_slack("corner slow\nsetup_slack_ns 0.12 ns\nhold_slack_ns 0.3\n")


def test_unconstrained_design_fails():
    # the timer's slack when it finds no path
    with pytest.raises(MeasurementError):
        flow_report.read_slack("corner fast\nsetup_slack_ns 1e+21\nhold_slack_ns 0.2\n")
    with pytest.raises(MeasurementError):
        flow_report.read_slack("corner fast\nsetup_slack_ns inf\nhold_slack_ns 0.2\n")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_both_figures(tmp_path, capsys):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text(case("flow_route_drc_two.rpt"))
    arguments = [str(drc), str(CASES / "flow_route_dirty.log"),
                 str(CASES / "flow_slack_fast.rpt"), str(CASES / "flow_slack_slow.rpt")]
    assert flow_report.main(arguments) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["violations = 3", "worst_slack_ns = -0.2924"]


def test_missing_report_fails(tmp_path):
    arguments = [str(tmp_path / "5_route_drc.rpt"), str(CASES / "flow_route_clean.log"),
                 str(CASES / "flow_slack_slow.rpt"), str(CASES / "flow_slack_fast.rpt")]
    with pytest.raises(MeasurementError):
        flow_report.main(arguments)
