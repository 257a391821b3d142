import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run

REPORT = """[INFO ORD-0030] Using 2 thread(s).
setup_slow_ns = 2.6214
hold_slow_ns = 0.1481
setup_fast_ns = 6.7007
hold_fast_ns = -0.0200
antenna_violations = 1
"""


def test_figures_of_the_timing_session():
    figures = run.read_figures(REPORT, run.FIGURES)
    assert figures["setup_slow_ns"] == pytest.approx(2.6214)
    assert figures["antenna_violations"] == 1


def test_slack_is_the_worse_of_setup_and_hold_in_either_order():
    figures = run.read_figures(REPORT, run.FIGURES)
    judged = run.judged(figures, 2)
    assert judged["slack_slow_ns"] == pytest.approx(0.1481)
    assert judged["slack_fast_ns"] == pytest.approx(-0.02)
    swapped = dict(figures, setup_slow_ns=0.1481, hold_slow_ns=2.6214)
    assert run.judged(swapped, 2)["slack_slow_ns"] == pytest.approx(0.1481)


def test_violations_add_routing_and_antennas():
    assert run.judged(run.read_figures(REPORT, run.FIGURES), 2)["violations"] == 3


def test_a_missing_figure_fails():
    with pytest.raises(run.FlowError, match="hold_fast_ns"):
        run.read_figures(REPORT.replace("hold_fast_ns = -0.0200\n", ""), run.FIGURES)


def test_a_garbled_figure_fails():
    with pytest.raises(run.FlowError, match="unreadable"):
        run.read_figures(REPORT.replace("-0.0200", "INF?"), run.FIGURES)


def test_a_figure_printed_twice_fails():
    with pytest.raises(run.FlowError, match="twice"):
        run.read_figures(REPORT + "setup_slow_ns = 1.0\n", run.FIGURES)


def test_route_violations_are_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n\tsrcs: net3\n")
    assert run.route_violations(report) == 2
    report.write_text("")
    assert run.route_violations(report) == 0


def test_a_missing_route_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="not written"):
        run.route_violations(tmp_path / "5_route_drc.rpt")
