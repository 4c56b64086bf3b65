"""Flow report parsing tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import flow_measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_known_timing():
    sta = flow_measure.parse_sta(case("sta_slow.txt"))
    assert sta["corner"] == "slow"
    assert sta["worst_setup_ns"] == pytest.approx(1.0286)
    assert sta["worst_hold_ns"] == pytest.approx(0.3056)
    assert sta["setup_violations"] == 0 and sta["hold_violations"] == 0
    assert flow_measure.worst_slack(sta) == pytest.approx(0.3056)


def test_known_design_figures():
    sta = flow_measure.parse_sta(case("sta_slow.txt"))
    assert sta["cell_count"] == 1665
    assert sta["cell_area_um2"] == pytest.approx(15377.2)
    assert sta["core_area_um2"] == pytest.approx(34628.2)


def test_negative_slack_stays_negative():
    sta = flow_measure.parse_sta(case("sta_negative.txt"))
    assert sta["corner"] == "fast"
    assert sta["worst_setup_ns"] == pytest.approx(-0.152)
    assert flow_measure.worst_slack(sta) == pytest.approx(-0.152)
    assert sta["setup_violations"] == 3


@pytest.mark.parametrize("setup, hold", [(0.4, -0.07), (-0.07, 0.4)])
def test_worst_in_both_orders(setup, hold):
    sta = {"worst_setup_ns": setup, "worst_hold_ns": hold}
    assert flow_measure.worst_slack(sta) == pytest.approx(-0.07)


@pytest.mark.parametrize("name", ["sta_missing.txt", "sta_garbled.txt", "sta_unconstrained.txt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow_measure.ReportError):
        flow_measure.parse_sta(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(flow_measure.ReportError):
        flow_measure.parse_sta("")


def test_known_power():
    assert flow_measure.parse_power(case("sta_slow.txt")) == pytest.approx(2.434070e-3)


def test_bad_power_report_fails():
    with pytest.raises(flow_measure.ReportError):
        flow_measure.parse_power(case("sta_no_power.txt"))
    text = case("sta_slow.txt").replace("2.434070e-03 100.0%", "4.868140e-03 100.0%")
    assert text != case("sta_slow.txt")
    with pytest.raises(flow_measure.ReportError):
        flow_measure.parse_power(text)


def test_route_violations():
    assert flow_measure.route_violations(case("route_clean.json"), case("drc_clean.rpt")) == 0
    assert flow_measure.route_violations(case("route_dirty.json"), case("drc_dirty.rpt")) == 2


def test_route_reports_that_disagree_fail():
    with pytest.raises(flow_measure.ReportError):
        flow_measure.route_violations(case("route_clean.json"), case("drc_dirty.rpt"))
    with pytest.raises(flow_measure.ReportError):
        flow_measure.route_violations(case("route_dirty.json"), case("drc_clean.rpt"))


def test_bad_route_metrics_fail():
    with pytest.raises(flow_measure.ReportError):
        flow_measure.route_violations(case("route_missing.json"), case("drc_clean.rpt"))
    with pytest.raises(flow_measure.ReportError):
        flow_measure.route_violations("{\"detailedroute__route__drc_errors\": ", "")
    with pytest.raises(flow_measure.ReportError):
        flow_measure.route_violations("{\"detailedroute__route__drc_errors\": \"none\"}", "")


def test_check_setup():
    assert flow_measure.count_check_setup(case("check_clean.rpt")) == 0
    assert flow_measure.count_check_setup(case("check_warnings.rpt")) == 2
    with pytest.raises(flow_measure.ReportError):
        flow_measure.count_check_setup("Error: no design\n")
