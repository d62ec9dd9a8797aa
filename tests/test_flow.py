import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def groups_reversed(text):
    """The same report with its path groups in the opposite order within each kind of check."""
    blocks = text.split("\n\n")
    sections = []
    for block in blocks:
        if block.strip().startswith(("max_delay/", "min_delay/")):
            sections.append([block])
        elif sections:
            sections[-1].append(block)
    setup = [section for section in sections if section[0].strip().startswith("max_delay/")]
    hold = [section for section in sections if section[0].strip().startswith("min_delay/")]
    return "\n\n".join("\n\n".join(section) for section in setup[::-1] + hold[::-1]) + "\n"


# TIMING

def test_slack_of_a_met_report():
    slacks = flow.worst_slacks(CASES / "flow_timing_met.rpt")
    assert slacks["setup"] == pytest.approx(0.12)
    assert slacks["hold"] == pytest.approx(0.32)


def test_violated_slack_reads_negative():
    slacks = flow.worst_slacks(CASES / "flow_timing_violated.rpt")
    assert slacks["setup"] == pytest.approx(-0.07)
    assert slacks["hold"] == pytest.approx(-0.04)


@pytest.mark.parametrize("case", ["flow_timing_met.rpt", "flow_timing_violated.rpt"])
def test_worst_group_in_either_order(case, tmp_path):
    forward = flow.worst_slacks(CASES / case)
    reverse = tmp_path / case
    reverse.write_text(groups_reversed((CASES / case).read_text()))
    assert reverse.read_text() != (CASES / case).read_text()
    assert flow.worst_slacks(reverse) == forward


def test_missing_hold_section_fails():
    with pytest.raises(flow.FlowError, match="hold"):
        flow.worst_slacks(CASES / "flow_timing_no_hold.rpt")


def test_missing_clock_group_fails(tmp_path):
    text = (CASES / "flow_timing_met.rpt").read_text().replace("max_delay/setup group fdiv", "max_delay/setup group other")
    (tmp_path / "timing.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="fdiv"):
        flow.worst_slacks(tmp_path / "timing.rpt")


def test_garbled_slack_fails(tmp_path):
    text = (CASES / "flow_timing_met.rpt").read_text().replace("0.12 (MET)", "0.1x (MET)")
    (tmp_path / "timing.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slacks(tmp_path / "timing.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.worst_slacks(tmp_path / "timing.rpt")


# POWER

def test_total_power_in_milliwatts():
    assert flow.total_power_mw(CASES / "flow_power.rpt") == pytest.approx(10.40012)


def test_power_without_total_fails():
    with pytest.raises(flow.FlowError, match="Total"):
        flow.total_power_mw(CASES / "flow_power_no_total.rpt")


# ROUTING

def test_clean_route():
    assert flow.drc_violations(CASES / "flow_route_clean.log", CASES / "flow_route_drc_clean.rpt") == 0
    assert flow.antenna_violations(CASES / "flow_route_clean.log") == 0


def test_violations_left_by_the_router():
    assert flow.drc_violations(CASES / "flow_route_violations.log", CASES / "flow_route_drc_two.rpt") == 2
    assert flow.antenna_violations(CASES / "flow_route_violations.log") == 3


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError, match="lists 2 violations"):
        flow.drc_violations(CASES / "flow_route_clean.log", CASES / "flow_route_drc_two.rpt")


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.drc_violations(CASES / "flow_route_unfinished.log", CASES / "flow_route_drc_two.rpt")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.antenna_violations(CASES / "flow_route_unfinished.log")


def test_route_without_antenna_check_fails(tmp_path):
    text = (CASES / "flow_route_clean.log").read_text()
    (tmp_path / "route.log").write_text("\n".join(line for line in text.splitlines() if "ANT-" not in line))
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(tmp_path / "route.log")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.drc_violations(CASES / "flow_route_clean.log", tmp_path / "5_route_drc.rpt")


# CELLS AND AREA

def test_cells_and_area_leave_fill_out():
    assert flow.cells_and_area(CASES / "flow_metrics.json") == (4782, pytest.approx(72521.6))


def test_metrics_without_area_fail():
    with pytest.raises(flow.FlowError, match="area__stdcell"):
        flow.cells_and_area(CASES / "flow_metrics_no_area.json")


def test_garbled_metrics_fail(tmp_path):
    (tmp_path / "6_report.json").write_text((CASES / "flow_metrics.json").read_text()[:-20])
    with pytest.raises(flow.FlowError):
        flow.cells_and_area(tmp_path / "6_report.json")
