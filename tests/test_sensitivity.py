import random

import pytest

from bakdet import measure, sensitivity

CASES = __import__("pathlib").Path(__file__).parent / "cases"

LOG = """errors = {errors}
undecided = {undecided}
trim_code = 64
lowest_one_mv = 21.7859
highest_zero_mv = -26.2342
power_mw = 1.30468
"""


class FakeBench:
    """Errors below a known amplitude, and a record of what was run."""

    def __init__(self, threshold_mv, crash_at=None):
        self.threshold_mv, self.crash_at, self.amplitudes = threshold_mv, crash_at, []

    def __call__(self, amplitude_mv):
        self.amplitudes.append(amplitude_mv)
        if amplitude_mv == self.crash_at:
            return sensitivity.run_from_log("fast", "tt", amplitude_mv, "Error: no such vector\n")
        errors = 0 if amplitude_mv >= self.threshold_mv else 3
        return sensitivity.run_from_log("fast", "tt", amplitude_mv, LOG.format(errors=errors, undecided=0))


def test_bisection_finds_the_known_amplitude():
    bench = FakeBench(237)
    assert sensitivity.bisect(bench, 190, 250) == (240, 230)
    assert bench.amplitudes[:2] == [250, 190]
    assert all(amplitude % 10 == 0 for amplitude in bench.amplitudes)
    assert len(bench.amplitudes) == len(set(bench.amplitudes)) == 5


@pytest.mark.parametrize("threshold, answer", [(191, 200), (250, 250), (118, 120), (301, 310), (421, 430)])
def test_bisection_at_the_ends_and_outside_the_bracket(threshold, answer):
    assert sensitivity.bisect(FakeBench(threshold), 190, 250) == (answer, answer - 10)


def test_undecided_symbols_fail_a_run():
    run = sensitivity.run_from_log("slow", "ff_hot", 280, LOG.format(errors=0, undecided=2))
    assert not run.passed and run.outcome == "fail"


def test_a_bracket_that_never_fails_or_never_passes_fails():
    with pytest.raises(measure.MeasurementError, match="can't move lower"):
        sensitivity.bisect(FakeBench(5), 190, 250)
    with pytest.raises(measure.MeasurementError, match="no pass"):
        sensitivity.bisect(FakeBench(5000), 190, 250)


def test_a_bracket_off_the_grid_fails():
    with pytest.raises(ValueError):
        sensitivity.bisect(FakeBench(237), 195, 250)


def test_a_crashed_run_fails_the_bisection():
    with pytest.raises(sensitivity.RunError, match="no value for errors"):
        sensitivity.bisect(FakeBench(237, crash_at=220), 190, 250)


@pytest.mark.parametrize("text", ["", "errors = lots\nundecided = 0\nlowest_one_mv = 1\nhighest_zero_mv = -1\n",
                                  LOG.format(errors=1.5, undecided=0), LOG.format(errors=-1, undecided=0)])
def test_a_log_without_a_whole_error_count_fails(text):
    with pytest.raises(sensitivity.RunError):
        sensitivity.run_from_log("fast", "ss_cold", 220, text)


def table_runs():
    runs = []
    for corner, smallest in (("ss_cold", 230), ("ff_hot", 290)):
        for amplitude in (smallest - 40, smallest - 10, smallest, smallest + 20):
            errors = 0 if amplitude >= smallest else 4
            runs.append(sensitivity.run_from_log("fast", corner, amplitude, LOG.format(errors=errors, undecided=0)))
    return runs


@pytest.mark.parametrize("seed", [1, 2])
def test_table_round_trip_in_any_order(tmp_path, seed):
    runs = table_runs()
    random.Random(seed).shuffle(runs)
    sensitivity.write_table(tmp_path / "sensitivity.csv", "abc1234", runs)
    commit, read = sensitivity.read_table(tmp_path / "sensitivity.csv")
    assert commit == "abc1234"
    assert sensitivity.smallest_passing(read) == {("fast", "ss_cold"): 230, ("fast", "ff_hot"): 290}


def test_a_table_whose_bisection_did_not_close_fails(tmp_path):
    runs = [run for run in table_runs() if not (run.corner == "ff_hot" and run.amplitude_mv == 280)]
    with pytest.raises(measure.MeasurementError, match="not one step apart"):
        sensitivity.smallest_passing(runs)


def test_a_failure_above_a_pass_fails():
    runs = table_runs() + [sensitivity.run_from_log("fast", "ss_cold", 300, LOG.format(errors=1, undecided=0))]
    with pytest.raises(measure.MeasurementError, match="above a pass"):
        sensitivity.smallest_passing(runs)


def test_a_crashed_run_in_the_table_fails(tmp_path):
    runs = table_runs() + [sensitivity.Run("fast", "ss_cold", 240, outcome="crashed: no error count")]
    sensitivity.write_table(tmp_path / "sensitivity.csv", "abc1234", runs)
    _, read = sensitivity.read_table(tmp_path / "sensitivity.csv")
    with pytest.raises(measure.MeasurementError, match="crashed"):
        sensitivity.smallest_passing(read)


@pytest.mark.parametrize("name", ["sensitivity_garbled.csv", "sensitivity_two_commits.csv", "missing.csv"])
def test_garbled_tables_fail(name):
    with pytest.raises(measure.MeasurementError):
        sensitivity.read_table(CASES / name)
