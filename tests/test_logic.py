import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "logic"))

import icarus

ROOT = Path(__file__).resolve().parent.parent
RTL = icarus.LOGIC / "trim_search.sv"
CLOCK_GATE = icarus.LOGIC / "clock_gate.sv"
# trials a mode for the slips, which the exact cases catch
SLIP_TRIALS = 20

BENCH_OUTPUT = """fast_noise_trials = 1000
fast_residue_mean_steps = -0.0218
fast_residue_sd_steps = 0.3340
fast_residue_worst_steps = 1.122
fast_trials_over_one_step = 3
slow_noise_trials = 1000
slow_residue_mean_steps = -0.0121
slow_residue_sd_steps = 0.3088
slow_residue_worst_steps = 1.033
slow_trials_over_one_step = 2
cases = 808
failures = 0
"""


def test_figure_read():
    assert icarus.figure("cases = 400\nfailures = 3\n", "failures") == 3


def test_figure_missing_fails():
    with pytest.raises(ValueError):
        icarus.figure("cases = 400\n", "failures")


def test_figure_twice_fails():
    with pytest.raises(ValueError):
        icarus.figure("failures = 0\nfailures = 1\n", "failures")


def test_figure_garbled_fails():
    with pytest.raises(ValueError):
        icarus.figure("failures = x\n", "failures")


def test_readings_of_the_bench():
    figures = icarus.readings(BENCH_OUTPUT, "bench")
    assert figures["fast_residue_sd_steps"] == pytest.approx(0.334)
    assert figures["slow_residue_sd_steps"] == pytest.approx(0.3088)
    assert figures["fast_residue_mean_steps"] == pytest.approx(-0.0218)
    assert figures["slow_trials_over_one_step"] == 2


def test_a_missing_reading_fails():
    with pytest.raises(ValueError, match="slow_residue_worst_steps"):
        icarus.readings(BENCH_OUTPUT.replace("slow_residue_worst_steps = 1.033\n", ""), "bench")


def test_a_garbled_reading_fails():
    with pytest.raises(ValueError, match="unreadable"):
        icarus.readings(BENCH_OUTPUT.replace("= 0.3340", "= nan"), "bench")


def slipped(tmp_path, old, new):
    """The bench's failures with one slip in a copy of the RTL."""
    source = RTL.read_text()
    assert source.count(old) >= 1, f"{old!r} is not in the RTL"
    copy = tmp_path / "trim_search.sv"
    copy.write_text(source.replace(old, new))
    return icarus.run("bench", tmp_path / "run", design=[CLOCK_GATE, copy], noise_trials=SLIP_TRIALS)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "trim_search.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError):
        icarus.run("reset", tmp_path / "run", design=[CLOCK_GATE, broken])


def test_a_design_without_its_clock_gate_fails(tmp_path):
    with pytest.raises(RuntimeError):
        icarus.run("reset", tmp_path / "run", design=[RTL])


def test_the_slips_leave_the_bench_clean_without_them(tmp_path):
    assert slipped(tmp_path, "SETTLE = 6", "SETTLE = 6") == 0


def test_probes_without_the_half_step_are_caught(tmp_path):
    assert slipped(tmp_path, "1'b1};", "1'b0};") > 0


def test_a_search_that_ignores_sleep_is_caught(tmp_path):
    assert slipped(tmp_path, " || (state != IDLE && !ready)", "") > 0


def test_a_shorter_settling_wait_is_caught(tmp_path):
    assert slipped(tmp_path, "SETTLE = 6", "SETTLE = 5") > 0


def test_a_tie_of_the_counts_kept_above_is_caught(tmp_path):
    assert slipped(tmp_path, "pair > (ONES_BITS + 1)", "pair >= (ONES_BITS + 1)") > 0


def test_a_walk_of_two_positions_is_caught(tmp_path):
    assert slipped(tmp_path, "POSITION_LIMIT = 3", "POSITION_LIMIT = 2") > 0


def test_a_clock_left_running_once_done_is_caught(tmp_path):
    assert slipped(tmp_path, ".enable(clock_enable)", ".enable(1'b1)") > 0


def test_a_threshold_that_ignores_the_rate_is_caught(tmp_path):
    assert slipped(tmp_path, "threshold(held, slow, dump)", "threshold(held, 1'b0, dump)") > 0


def test_a_threshold_that_ignores_dump_is_caught(tmp_path):
    assert slipped(tmp_path, "threshold(held, slow, dump)", "threshold(held, slow, 1'b0)") > 0


def test_dump_steps_of_the_other_rate_are_caught(tmp_path):
    assert slipped(tmp_path, "slow_mode ? 9'(2 * DUMP_SLOW_STEPS + 1) : 9'(2 * DUMP_FAST_STEPS + 1)",
                   "slow_mode ? 9'(2 * DUMP_FAST_STEPS + 1) : 9'(2 * DUMP_SLOW_STEPS + 1)") > 0


def test_the_cosim_wrapper_compiles_with_the_steps_as_parameters(tmp_path):
    program = tmp_path / "trim_logic"
    result = subprocess.run(["iverilog", "-g2012", "-s", "trim_search_cosim", "-Ptrim_search_cosim.FAST_STEPS=5",
                             "-Ptrim_search_cosim.SLOW_STEPS=7", "-Ptrim_search_cosim.DUMP_FAST_STEPS=3",
                             "-Ptrim_search_cosim.DUMP_SLOW_STEPS=4", "-o", str(program), str(CLOCK_GATE), str(RTL),
                             str(icarus.LOGIC / "cosim" / "trim_search_cosim.sv")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert program.exists()
