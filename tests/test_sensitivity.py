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
    """Errors below a known amplitude, and above another where one is given, and a record of what was run."""

    def __init__(self, threshold_mv, crash_at=None, ceiling_mv=None, edge="lower", record=None):
        self.threshold_mv, self.crash_at, self.ceiling_mv = threshold_mv, crash_at, ceiling_mv
        self.edge, self.amplitudes = edge, []
        self.record = [] if record is None else record

    def __call__(self, amplitude_mv):
        self.amplitudes.append(amplitude_mv)
        if amplitude_mv == self.crash_at:
            return sensitivity.run_from_log("fast", "tt", amplitude_mv, "Error: no such vector\n", self.edge)
        inside = amplitude_mv >= self.threshold_mv and (self.ceiling_mv is None or amplitude_mv <= self.ceiling_mv)
        run = sensitivity.run_from_log("fast", "tt", amplitude_mv, LOG.format(errors=0 if inside else 3, undecided=0),
                                       self.edge)
        self.record.append(run)
        return run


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


# upper edge

def test_upper_bisection_finds_the_known_amplitude():
    bench = FakeBench(237, ceiling_mv=1234)
    assert sensitivity.bisect_upper(bench) == (1200, 1400)
    assert bench.amplitudes[:2] == [2000, 400]
    assert all(amplitude % 200 == 0 for amplitude in bench.amplitudes)
    assert len(bench.amplitudes) == len(set(bench.amplitudes)) == 5


@pytest.mark.parametrize("ceiling, answer", [(400, 400), (590, 400), (1999, 1800), (999, 800), (1001, 1000)])
def test_upper_bisection_at_the_ends_of_its_grid(ceiling, answer):
    assert sensitivity.bisect_upper(FakeBench(237, ceiling_mv=ceiling)) == (answer, answer + 200)


def test_a_cap_that_passes_puts_the_upper_edge_above_it():
    bench = FakeBench(237, ceiling_mv=2500)
    assert sensitivity.bisect_upper(bench) == (2000, None)
    assert bench.amplitudes == [2000]


def test_an_upper_edge_below_its_start_fails():
    with pytest.raises(measure.MeasurementError, match="no pass to start from"):
        sensitivity.bisect_upper(FakeBench(237, ceiling_mv=390))
    with pytest.raises(ValueError):
        sensitivity.bisect_upper(FakeBench(237), 400, 1950)


def test_a_crashed_run_fails_the_upper_bisection():
    with pytest.raises(sensitivity.RunError, match="no value for errors"):
        sensitivity.bisect_upper(FakeBench(237, crash_at=1200, ceiling_mv=1500))
    with pytest.raises(sensitivity.RunError, match="no value for errors"):
        sensitivity.bisect_upper(FakeBench(237, crash_at=2000, ceiling_mv=1500))


@pytest.mark.parametrize("ceiling, window", [(1234, sensitivity.Window(240, 1200, False)),
                                             (2500, sensitivity.Window(240, 2000, True))])
@pytest.mark.parametrize("upper_first", [False, True])
def test_both_edges_in_either_order_of_discovery(tmp_path, ceiling, window, upper_first):
    record = []
    lower = FakeBench(237, ceiling_mv=ceiling, edge="lower", record=record)
    upper = FakeBench(237, ceiling_mv=ceiling, edge="upper", record=record)
    searches = [lambda: sensitivity.bisect(lower, 190, 250), lambda: sensitivity.bisect_upper(upper)]
    for search in searches[::-1] if upper_first else searches:
        search()
    sensitivity.write_table(tmp_path / "sensitivity.csv", "abc1234", record)
    commit, runs = sensitivity.read_table(tmp_path / "sensitivity.csv")
    assert sensitivity.windows(runs, [("fast", "tt")]) == {("fast", "tt"): window}
    assert [run.edge for run in runs] == sorted((run.edge for run in runs), key=sensitivity.EDGES.index)


def table_runs():
    runs = []
    for corner, smallest in (("ss_cold", 230), ("ff_hot", 290)):
        for amplitude in (smallest - 40, smallest - 10, smallest, smallest + 20):
            errors = 0 if amplitude >= smallest else 4
            runs.append(sensitivity.run_from_log("fast", corner, amplitude, LOG.format(errors=errors, undecided=0)))
    for corner, largest in (("ss_cold", 800), ("ff_hot", 1400)):
        for amplitude in (2000, 400, largest, largest + 200):
            errors = 0 if amplitude <= largest else 6
            runs.append(sensitivity.run_from_log("fast", corner, amplitude, LOG.format(errors=errors, undecided=0),
                                                 "upper"))
    return runs


def upper_run(corner, amplitude, errors):
    return sensitivity.run_from_log("fast", corner, amplitude, LOG.format(errors=errors, undecided=0), "upper")


def test_windows_of_a_table():
    cases = [("fast", "ss_cold"), ("fast", "ff_hot")]
    assert sensitivity.windows(table_runs(), cases) == {("fast", "ss_cold"): sensitivity.Window(230, 800, False),
                                                        ("fast", "ff_hot"): sensitivity.Window(290, 1400, False)}
    with pytest.raises(measure.MeasurementError, match="slow mode at ss_cold has no lower edge"):
        sensitivity.windows(table_runs(), cases + [("slow", "ss_cold")])
    runs = [run for run in table_runs() if not (run.edge == "upper" and run.corner == "ff_hot")]
    with pytest.raises(measure.MeasurementError, match="ff_hot has no upper edge"):
        sensitivity.windows(runs, cases)


@pytest.mark.parametrize("change, message", [
    (lambda runs: runs + [upper_run("ss_cold", 600, 2)], "below a pass"),
    (lambda runs: [run for run in runs if not (run.edge == "upper" and run.amplitude_mv == 1000)], "not one step"),
    (lambda runs: runs + [upper_run("ss_cold", 900, 0)], "not one step"),
    (lambda runs: [run for run in runs if not (run.edge == "upper" and run.corner == "ss_cold" and run.passed)],
     "no pass at its upper edge"),
    (lambda runs: runs + [sensitivity.Run("fast", "ff_hot", 1600, "upper", outcome="crashed: no error count")],
     "crashed run at its upper edge"),
])
def test_an_upper_edge_that_does_not_hold_fails(change, message):
    with pytest.raises(measure.MeasurementError, match=message):
        sensitivity.windows(change(table_runs()), [("fast", "ss_cold"), ("fast", "ff_hot")])


def test_an_upper_edge_not_above_the_lower_fails():
    runs = [run for run in table_runs() if not (run.edge == "upper" and run.corner == "ss_cold")]
    runs += [upper_run("ss_cold", 2000, 3), upper_run("ss_cold", 400, 0), upper_run("ss_cold", 600, 3)]
    runs = [run for run in runs if not (run.edge == "lower" and run.corner == "ss_cold")]
    runs += [sensitivity.run_from_log("fast", "ss_cold", amplitude, LOG.format(errors=errors, undecided=0))
             for amplitude, errors in ((400, 0), (390, 2))]
    with pytest.raises(measure.MeasurementError, match="not above the lower edge"):
        sensitivity.windows(runs, [("fast", "ss_cold")])


@pytest.mark.parametrize("seed", [1, 2])
def test_table_round_trip_in_any_order(tmp_path, seed):
    runs = table_runs()
    random.Random(seed).shuffle(runs)
    sensitivity.write_table(tmp_path / "sensitivity.csv", "abc1234", runs)
    commit, read = sensitivity.read_table(tmp_path / "sensitivity.csv")
    assert commit == "abc1234"
    assert sensitivity.smallest_passing(read) == {("fast", "ss_cold"): 230, ("fast", "ff_hot"): 290}
    assert sensitivity.largest_passing(read) == {("fast", "ss_cold"): (800, False), ("fast", "ff_hot"): (1400, False)}
    assert len(read) == len(runs) == 16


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


@pytest.mark.parametrize("name, message", [("sensitivity_garbled.csv", "line 3"),
                                           ("sensitivity_two_commits.csv", "mixes"),
                                           ("sensitivity_unknown_edge.csv", "edge 'middle'"),
                                           ("sensitivity_old_columns.csv", "columns"), ("missing.csv", "missing")])
def test_garbled_tables_fail(name, message):
    with pytest.raises(measure.MeasurementError, match=message):
        sensitivity.read_table(CASES / name)


def test_a_run_that_only_misses_rows_is_not_a_crash():
    missed = ("fast_dump_ber ff_hot vin_pp=2: errors=0, undecided=0, trim_code=63, state_left_pct=6.1\n"
              "row dump_state_left_fast, missed on the schematic: 6.1 % (at most 2) at ff_hot vin_pp=2\n"
              "row dump_fast_errors, met on the schematic: 0 errors (at most 0) at ff_hot vin_pp=2\n"
              "Not a sign-off. Schematic of bakdet_comparator, bakdet_trim, bakdet_bias; runs in /tmp/x/spec\n")
    assert sensitivity.only_rows_missed(missed)
    assert not sensitivity.only_rows_missed(missed.replace("missed on", "met on"))
    assert not sensitivity.only_rows_missed(missed + "error: the bench fast_dump_ber crashed\n")
    assert not sensitivity.only_rows_missed("")
    assert not sensitivity.only_rows_missed(missed + "Traceback (most recent call last):\n")
