import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run

SLOW = ["ss_n40C_1v60", "ss_100C_1v60"]
FAST = ["ff_n40C_1v95", "ff_100C_1v95"]
NAMES = run.figure_names(SLOW, FAST)
REPORT = """[INFO ORD-0030] Using 2 thread(s).
setup_ss_n40C_1v60_ns = 1.7800
hold_ss_n40C_1v60_ns = 0.6100
setup_ss_100C_1v60_ns = 2.8700
hold_ss_100C_1v60_ns = 0.5400
setup_ff_n40C_1v95_ns = 6.7007
hold_ff_n40C_1v95_ns = 0.1650
setup_ff_100C_1v95_ns = 6.9000
hold_ff_100C_1v95_ns = -0.0200
antenna_violations = 1
"""


def test_figures_of_the_timing_session():
    figures = run.read_figures(REPORT, NAMES)
    assert figures["setup_ss_n40C_1v60_ns"] == pytest.approx(1.78)
    assert figures["antenna_violations"] == 1


def test_corner_names_follow_the_liberty_files():
    files = "/pdk/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib /pdk/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert run.corner_names(files) == SLOW


def test_a_file_that_is_not_sky130hd_liberty_fails():
    with pytest.raises(run.FlowError):
        run.corner_names("/pdk/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib /pdk/lib/other.lib")
    with pytest.raises(run.FlowError):
        run.corner_names("")


def test_slack_is_the_worst_of_setup_and_hold_over_each_pair():
    judged = run.judged(run.read_figures(REPORT, NAMES), 2, SLOW, FAST)
    assert judged["slack_slow_ns"] == pytest.approx(0.54)
    assert judged["slack_fast_ns"] == pytest.approx(-0.02)


def test_the_worst_corner_is_found_in_either_order():
    figures = run.read_figures(REPORT, NAMES)
    swapped = dict(figures, hold_ss_n40C_1v60_ns=0.54, hold_ss_100C_1v60_ns=0.61,
                   hold_ff_n40C_1v95_ns=-0.02, hold_ff_100C_1v95_ns=0.165)
    judged = run.judged(swapped, 2, SLOW, FAST)
    assert judged["slack_slow_ns"] == pytest.approx(0.54)
    assert judged["slack_fast_ns"] == pytest.approx(-0.02)
    setup_bound = dict(figures, setup_ss_n40C_1v60_ns=0.3, setup_ss_100C_1v60_ns=0.2)
    assert run.judged(setup_bound, 2, SLOW, FAST)["slack_slow_ns"] == pytest.approx(0.2)
    assert run.judged(dict(setup_bound, setup_ss_n40C_1v60_ns=0.2, setup_ss_100C_1v60_ns=0.3),
                      2, SLOW, FAST)["slack_slow_ns"] == pytest.approx(0.2)


def test_violations_add_routing_and_antennas():
    assert run.judged(run.read_figures(REPORT, NAMES), 2, SLOW, FAST)["violations"] == 3


def test_a_missing_corner_fails():
    with pytest.raises(run.FlowError, match="hold_ff_100C_1v95_ns"):
        run.read_figures(REPORT.replace("hold_ff_100C_1v95_ns = -0.0200\n", ""), NAMES)


def test_a_garbled_figure_fails():
    with pytest.raises(run.FlowError, match="unreadable"):
        run.read_figures(REPORT.replace("-0.0200", "INF?"), NAMES)


def test_a_figure_printed_twice_fails():
    with pytest.raises(run.FlowError, match="twice"):
        run.read_figures(REPORT + "setup_ss_n40C_1v60_ns = 1.0\n", NAMES)


def test_route_violations_are_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n\tsrcs: net3\n")
    assert run.route_violations(report) == 2
    report.write_text("")
    assert run.route_violations(report) == 0


def test_a_missing_route_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="not written"):
        run.route_violations(tmp_path / "5_route_drc.rpt")
