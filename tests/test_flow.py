import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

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
setup_dout_ss_n40C_1v60_ns = 1.7800
setup_dout_ss_100C_1v60_ns = 2.8700
hold_dout_ff_n40C_1v95_ns = 0.3100
hold_dout_ff_100C_1v95_ns = 0.2900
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


# power of the logic

CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
               f"sky130_fd_sc_hd__{run.POWER_CORNER}.lib")
FLOPS = CASES / "power_flops.v"
POWER_REPORT = """annotated_pins = 882
unannotated_pins = 0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.0400e-04 0.0000e+00 1.2000e-06 1.0520e-04  48.9%
Combinational        6.8600e-05 4.0000e-05 1.8500e-06 1.1045e-04  51.1%
----------------------------------------------------------------
Total                1.7260e-04 4.0000e-05 3.0500e-06 2.1565e-04 100.0%
                          80.0%      18.6%       1.4%
"""


def flops_vcd(period_ps: int, cycles: int, scope: str = run.POWER_SCOPE) -> str:
    """A VCD of power_flops.v with its data static and its clock toggling at period_ps, or stopped at 0."""
    levels = scope.split("/")
    lines = ["$timescale 1ps $end", *(f"$scope module {level} $end" for level in levels),
             "$var wire 1 c clk $end", "$var wire 1 r rst_n $end", "$var wire 1 d d $end", "$var wire 8 q q [7:0] $end"]
    for bit in range(8):
        lines += [f"$scope module bit{bit} $end", "$var wire 1 c CLK $end", "$var wire 1 r RESET_B $end",
                  f"$var wire 1 {'d' if bit == 0 else f'q{bit - 1}'} D $end", f"$var wire 1 q{bit} Q $end",
                  "$upscope $end"]
    lines += ["$upscope $end"] * len(levels) + ["$enddefinitions $end", "#0", "$dumpvars", "0c", "1r", "0d",
                                                 "b0 q", *(f"0q{bit}" for bit in range(8)), "$end"]
    length = cycles * (period_ps or 16667)
    if period_ps:
        for half in range(1, 2 * cycles):
            lines += [f"#{half * period_ps // 2}", f"{half % 2}c"]
    lines.append(f"#{length}")
    return "\n".join(lines) + "\n"


def flops_current_ua(folder: Path, vcd_text: str) -> float:
    vcd = folder / "flops.vcd"
    vcd.write_text(vcd_text)
    run.check_window(vcd, run.vcd_span_ns(vcd_text))
    return run.supply_current_ua(run.power_session(FLOPS, None, vcd, LIBERTY, run.POWER_CORNER, top="flops"),
                                 run.POWER_CORNER)


def synthesise(logic: Path, netlist: Path) -> Path:
    """The trim search from its RTL, mapped to sky130hd at the power corner, unplaced."""
    sources = " ".join(f'"{path}"' for path in run.rtl_sources(logic))
    script = (f"read_liberty -lib {LIBERTY}; read_verilog -sv -DSYNTHESIS {sources}; synth -flatten -top trim_search; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean -purge; "
              f"write_verilog -noattr -noexpr {netlist}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return netlist


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory) -> Path:
    return synthesise(ROOT / "logic", tmp_path_factory.mktemp("synthesis") / "trim_search.v")


def bench_currents(netlist: Path, folder: Path, bench: Path = run.POWER_BENCH) -> dict:
    compiled = run.compile_power_bench(netlist, folder, bench)
    currents = {}
    for window in run.WINDOWS:
        vcd, length = run.simulate_window(compiled, window)
        run.check_window(vcd, length)
        currents[window] = run.supply_current_ua(run.power_session(netlist, None, vcd, LIBERTY, run.POWER_CORNER),
                                                 run.POWER_CORNER)
    return currents


def test_eight_flops_on_the_symbol_clock_draw_their_clock_pins_current(tmp_path):
    # The Liberty gives dfrtp_1's clock pin 0.049 pJ a cycle at a sharp edge, 1.50 uA at 60 MHz and 1.95 V.
    running = flops_current_ua(tmp_path, flops_vcd(16667, 240))
    assert 8 * 1.3 < running < 8 * 1.7
    half_rate = flops_current_ua(tmp_path, flops_vcd(33333, 120))
    stopped = flops_current_ua(tmp_path, flops_vcd(0, 240))
    assert stopped < 0.5
    assert (running - stopped) / (half_rate - stopped) == pytest.approx(2.0, rel=0.03)


def test_a_clock_that_reaches_the_logic_in_sleep_is_seen(synthesised, tmp_path):
    gated = bench_currents(synthesised, tmp_path / "gated")
    assert gated["search"] > 20 * gated["sleep"]
    copy = tmp_path / "ungated"
    shutil.copytree(ROOT / "logic", copy / "logic")
    (copy / "flow").mkdir()
    shutil.copy(run.POWER_BENCH, copy / "flow" / run.POWER_BENCH.name)
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / "power_clock_ungated.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    ungated = bench_currents(synthesise(copy / "logic", copy / "trim_search.v"), copy,
                             copy / "flow" / run.POWER_BENCH.name)
    assert ungated["sleep"] > 10 * 2.0
    assert ungated["sleep"] > 20 * gated["sleep"]


def test_an_empty_vcd_fails(tmp_path):
    vcd = tmp_path / "empty.vcd"
    vcd.write_text("")
    with pytest.raises(run.FlowError):
        run.check_window(vcd, 4000.0)
    with pytest.raises(run.FlowError, match="no pin"):
        run.read_power(run.power_session(FLOPS, None, vcd, LIBERTY, run.POWER_CORNER, top="flops"))


def test_a_vcd_whose_scope_is_not_the_design_fails(tmp_path):
    vcd = tmp_path / "other.vcd"
    vcd.write_text(flops_vcd(16667, 240, scope="power_bench/other"))
    with pytest.raises(run.FlowError, match="no pin"):
        run.read_power(run.power_session(FLOPS, None, vcd, LIBERTY, run.POWER_CORNER, top="flops"))


def test_a_truncated_vcd_fails(tmp_path):
    text = flops_vcd(16667, 240)
    vcd = tmp_path / "truncated.vcd"
    vcd.write_text(text[: len(text) // 2])
    with pytest.raises(run.FlowError, match="spans"):
        run.check_window(vcd, 4000.08)
    vcd.write_text(text[:300])
    with pytest.raises(run.FlowError):
        run.read_power(run.power_session(FLOPS, None, vcd, LIBERTY, run.POWER_CORNER, top="flops"))


def test_power_is_read_from_the_total_line():
    assert run.read_power(POWER_REPORT) == pytest.approx(2.1565e-4)
    assert run.supply_current_ua(POWER_REPORT, "ff_100C_1v95") == pytest.approx(110.59, abs=0.01)
    assert run.supply_current_ua(POWER_REPORT, "ss_n40C_1v60") == pytest.approx(134.78, abs=0.01)


def test_a_power_report_without_its_total_fails():
    with pytest.raises(run.FlowError, match="total"):
        run.read_power(POWER_REPORT.replace("Total  ", "Totals "))
    with pytest.raises(run.FlowError, match="total"):
        run.read_power(POWER_REPORT + "Total                1.0e-04 0.0e+00 3.0e-06 1.03e-04 100.0%\n")
    with pytest.raises(run.FlowError, match="unreadable"):
        run.read_power(POWER_REPORT.replace("2.1565e-04", "2.1565e-0x"))


def test_pins_left_without_activity_fail():
    with pytest.raises(run.FlowError, match="took no activity"):
        run.read_power(POWER_REPORT.replace("unannotated_pins = 0", "unannotated_pins = 15"))
    with pytest.raises(run.FlowError, match="no pin"):
        run.read_power(POWER_REPORT.replace("annotated_pins = 882", "annotated_pins = 0"))
    with pytest.raises(run.FlowError, match="unannotated_pins"):
        run.read_power(POWER_REPORT.replace("unannotated_pins = 0\n", ""))


def test_supply_of_a_liberty_corner():
    assert run.supply_volts("ff_100C_1v95") == pytest.approx(1.95)
    assert run.supply_volts("ss_n40C_1v60") == pytest.approx(1.60)
    with pytest.raises(run.FlowError):
        run.supply_volts("typical")


def test_span_of_a_vcd_follows_its_timescale():
    assert run.vcd_span_ns("$timescale 1ps $end\n#1000\n1!\n#5000\n") == pytest.approx(4.0)
    assert run.vcd_span_ns("$timescale\n\t10ns\n$end\n#3\n1!\n#7\n") == pytest.approx(40.0)
    with pytest.raises(run.FlowError, match="timescale"):
        run.vcd_span_ns("#0\n#10\n")
    with pytest.raises(run.FlowError, match="timestamps"):
        run.vcd_span_ns("$timescale 1ps $end\n#0\n")


def test_the_flow_reads_every_rtl_source_but_the_benches(tmp_path):
    for name in ("trim_search.sv", "clock_gate.sv", "bench/trim_search_bench.sv", "cosim/trim_search_cosim.sv",
                 "icarus.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    assert run.rtl_sources(tmp_path) == [tmp_path / "clock_gate.sv", tmp_path / "trim_search.sv"]


def test_a_logic_that_never_finishes_its_search_fails(tmp_path):
    compiled = run.compile_power_bench(CASES / "power_never_done.v", tmp_path)
    with pytest.raises(run.FlowError, match="search window"):
        run.simulate_window(compiled, "search")


def test_a_netlist_that_is_not_the_trim_search_fails(tmp_path):
    with pytest.raises(run.FlowError, match="iverilog"):
        run.compile_power_bench(FLOPS, tmp_path)
