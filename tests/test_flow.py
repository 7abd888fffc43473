import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def timing(slow=None, fast=None):
    figures = {corner: flow.read_timing(CASES / f"flow_timing_{corner}.rpt", corner) for corner in flow.CORNERS}
    figures["slow"].update(slow or {})
    figures["fast"].update(fast or {})
    return figures


# ROUTER REPORT
def test_router_violations_are_counted():
    assert flow.route_violations(CASES / "flow_route_drc.rpt") == 3


def test_empty_router_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.route_violations(report) == 0


def test_router_violation_without_bbox_fails():
    with pytest.raises(flow.ReportError, match="no bbox"):
        flow.route_violations(CASES / "flow_route_drc_garbled.rpt")


def test_router_report_with_foreign_text_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("[ERROR DRT-0073] No access point\n")
    with pytest.raises(flow.ReportError, match="unexpected line"):
        flow.route_violations(report)


def test_missing_router_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.route_violations(tmp_path / "5_route_drc.rpt")


# KLAYOUT COUNT
def test_drc_count_is_read(tmp_path):
    report = tmp_path / "6_drc_count.rpt"
    report.write_text("17\n")
    assert flow.drc_count(report) == 17


@pytest.mark.parametrize("text", ["", "-1\n", "3 4\n", "grep: 6_drc.lyrdb: No such file\n"])
def test_garbled_drc_count_fails(tmp_path, text):
    report = tmp_path / "6_drc_count.rpt"
    report.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.drc_count(report)


def test_missing_drc_count_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.drc_count(tmp_path / "6_drc_count.rpt")


# TIMING REPORT
def test_timing_report_is_read_with_signs():
    slow = flow.read_timing(CASES / "flow_timing_slow.rpt", "slow")
    fast = flow.read_timing(CASES / "flow_timing_fast.rpt", "fast")
    assert slow["setup_slack_ns"] == pytest.approx(-0.214)
    assert fast["hold_slack_ns"] == pytest.approx(0.012)
    assert slow["derate_pct"] == 5
    assert slow["cells"] == 18233
    assert slow["area_um2"] == pytest.approx(2131.58)


def test_garbled_timing_report_fails():
    with pytest.raises(flow.ReportError):
        flow.read_timing(CASES / "flow_timing_garbled.rpt", "fast")


def test_timing_report_of_the_other_corner_fails():
    with pytest.raises(flow.ReportError, match="expected slow"):
        flow.read_timing(CASES / "flow_timing_fast.rpt", "slow")


def test_timing_report_missing_a_figure_fails(tmp_path):
    report = tmp_path / "timing_slow.rpt"
    lines = (CASES / "flow_timing_slow.rpt").read_text().splitlines()
    report.write_text("\n".join(line for line in lines if not line.startswith("hold")) + "\n")
    with pytest.raises(flow.ReportError, match="hold_slack_ns"):
        flow.read_timing(report, "slow")


def test_repeated_timing_line_fails(tmp_path):
    report = tmp_path / "timing_slow.rpt"
    report.write_text((CASES / "flow_timing_slow.rpt").read_text() + "setup_slack_ns 0.5\n")
    with pytest.raises(flow.ReportError, match="unexpected"):
        flow.read_timing(report, "slow")


def test_slack_with_no_timed_path_fails(tmp_path):
    report = tmp_path / "timing_fast.rpt"
    text = (CASES / "flow_timing_fast.rpt").read_text()
    report.write_text(text.replace("hold_slack_ns 0.0120", "hold_slack_ns 1000000000000000019884624838656.0000"))
    with pytest.raises(flow.ReportError, match="no path"):
        flow.read_timing(report, "fast")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read_timing(tmp_path / "timing_slow.rpt", "slow")


# FIGURES
@pytest.mark.parametrize("slow, fast", [(-0.3, 0.2), (0.2, -0.3), (0.05, 0.4), (0.4, 0.05)])
def test_worst_slack_is_taken_over_the_corners_in_either_order(slow, fast):
    figures = flow.summarize(timing({"setup_slack_ns": slow, "hold_slack_ns": fast},
                                    {"setup_slack_ns": fast, "hold_slack_ns": slow}), 0, 0)
    assert figures["setup_slack_ns"] == pytest.approx(min(slow, fast))
    assert figures["hold_slack_ns"] == pytest.approx(min(slow, fast))
    assert figures["setup_slack_slow_ns"] == pytest.approx(slow)
    assert figures["setup_slack_fast_ns"] == pytest.approx(fast)
    assert figures["hold_slack_slow_ns"] == pytest.approx(fast)


def test_smaller_derate_of_the_two_sessions_is_printed():
    assert flow.summarize(timing({"derate_pct": 5.0}, {"derate_pct": 2.5}), 0, 0)["derate_pct"] == 2.5
    assert flow.summarize(timing({"derate_pct": 2.5}, {"derate_pct": 5.0}), 0, 0)["derate_pct"] == 2.5


def test_violations_add_router_and_drc_counts():
    figures = flow.summarize(timing(), 3, 4)
    assert (figures["violations"], figures["route_violations"], figures["drc_violations"]) == (7, 3, 4)
