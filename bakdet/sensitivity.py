"""Smallest amplitude that a noiseless run decides without error, by bisection on a grid of amplitudes."""

import csv
from dataclasses import dataclass
from pathlib import Path

from . import measure

STEP_MV = 10
WIDENINGS = 3
COLUMNS = ["commit", "mode", "corner", "vin_pp_mv", "errors", "undecided", "lowest_one_mv", "highest_zero_mv",
           "outcome"]


class RunError(measure.MeasurementError):
    """A run that crashed or printed no error count."""


@dataclass
class Run:
    mode: str
    corner: str
    amplitude_mv: int
    errors: int = None
    undecided: int = None
    lowest_one_mv: float = None
    highest_zero_mv: float = None
    outcome: str = ""

    @property
    def passed(self) -> bool:
        return self.errors == 0 and self.undecided == 0


def run_from_log(mode: str, corner: str, amplitude_mv: int, text: str) -> Run:
    """The run as the bench's log states it; a log without an error count is a run that failed."""
    try:
        figures = measure.parse_figures(text, ["errors", "undecided", "lowest_one_mv", "highest_zero_mv"])
    except measure.MeasurementError as error:
        raise RunError(f"{mode} mode at {corner}, {amplitude_mv} mVpp: {error}") from None
    counts = [figures["errors"], figures["undecided"]]
    if any(count < 0 or count != int(count) for count in counts):
        raise RunError(f"{mode} mode at {corner}, {amplitude_mv} mVpp: counts {counts} are not whole numbers")
    run = Run(mode, corner, amplitude_mv, int(counts[0]), int(counts[1]), figures["lowest_one_mv"],
              figures["highest_zero_mv"])
    run.outcome = "pass" if run.passed else "fail"
    return run


def bisect(run, low_mv: int, high_mv: int, step_mv: int = STEP_MV, widenings: int = WIDENINGS) -> tuple:
    """The smallest passing amplitude on the grid and the failing one a step below it. The bracket is run at
    both ends first and is moved by its own width, at most a few times, when an end does not hold."""
    if not 0 < low_mv < high_mv or (high_mv - low_mv) % step_mv or low_mv % step_mv:
        raise ValueError(f"bracket {low_mv} to {high_mv} mV is not on the {step_mv} mV grid")
    width = high_mv - low_mv
    passed = {}

    def outcome(amplitude_mv):
        if amplitude_mv not in passed:
            passed[amplitude_mv] = run(amplitude_mv).passed
        return passed[amplitude_mv]

    # high end passes
    for _ in range(widenings + 1):
        if outcome(high_mv):
            break
        low_mv, high_mv = high_mv, high_mv + width
    else:
        raise measure.MeasurementError(f"no pass up to {high_mv - width} mVpp")

    # low end fails
    for _ in range(widenings + 1):
        if not outcome(low_mv):
            break
        if low_mv - width <= 0:
            raise measure.MeasurementError(f"{low_mv} mVpp still passes, and the bracket can't move lower")
        low_mv, high_mv = low_mv - width, low_mv
    else:
        raise measure.MeasurementError(f"no failure down to {low_mv + width} mVpp")

    while high_mv - low_mv > step_mv:
        middle = low_mv + (high_mv - low_mv) // (2 * step_mv) * step_mv
        if outcome(middle):
            high_mv = middle
        else:
            low_mv = middle
    return high_mv, low_mv


def write_table(path, commit: str, runs) -> None:
    ordered = sorted(runs, key=lambda run: (run.mode, run.corner, run.amplitude_mv))
    with Path(path).open("w", newline="") as table:
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(COLUMNS)
        for run in ordered:
            writer.writerow([commit, run.mode, run.corner, run.amplitude_mv,
                             *("" if value is None else value for value in
                               (run.errors, run.undecided, run.lowest_one_mv, run.highest_zero_mv)),
                             run.outcome])


def read_table(path) -> tuple:
    """The commit and the runs of a sensitivity table."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"{path} is missing")
    with path.open(newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows or list(rows[0].keys()) != COLUMNS:
        raise measure.MeasurementError(f"{path} does not have the columns {', '.join(COLUMNS)}")
    commits = {row["commit"] for row in rows}
    if len(commits) != 1:
        raise measure.MeasurementError(f"{path} mixes runs of commits {', '.join(sorted(commits))}")
    runs = []
    for number, row in enumerate(rows, start=2):
        try:
            run = Run(row["mode"], row["corner"], int(row["vin_pp_mv"]), outcome=row["outcome"])
            if row["outcome"] in ("pass", "fail"):
                run.errors, run.undecided = int(row["errors"]), int(row["undecided"])
                run.lowest_one_mv, run.highest_zero_mv = float(row["lowest_one_mv"]), float(row["highest_zero_mv"])
                if run.passed != (row["outcome"] == "pass"):
                    raise ValueError(f"outcome {row['outcome']} with {run.errors} errors")
            elif not row["outcome"].startswith("crashed"):
                raise ValueError(f"outcome {row['outcome']!r}")
        except (TypeError, ValueError) as error:
            raise measure.MeasurementError(f"{path}, line {number}: {error}") from None
        runs.append(run)
    return commits.pop(), runs


def smallest_passing(runs) -> dict:
    """For each mode and corner, the smallest passing amplitude, which must have a failure one step below and
    no failure above it."""
    cases = {}
    for run in runs:
        cases.setdefault((run.mode, run.corner), []).append(run)
    result = {}
    for case, mine in cases.items():
        if any(run.outcome.startswith("crashed") for run in mine):
            raise measure.MeasurementError(f"{case[0]} mode at {case[1]} has a crashed run")
        passing = [run.amplitude_mv for run in mine if run.passed]
        failing = [run.amplitude_mv for run in mine if not run.passed]
        if not passing or not failing:
            raise measure.MeasurementError(f"{case[0]} mode at {case[1]} has no bracket of a pass and a failure")
        smallest = min(passing)
        if max(failing) > smallest:
            raise measure.MeasurementError(f"{case[0]} mode at {case[1]} fails at {max(failing)} mVpp, "
                                           f"above a pass at {smallest} mVpp")
        if smallest - max(failing) != STEP_MV:
            raise measure.MeasurementError(f"{case[0]} mode at {case[1]}: the bisection stops at "
                                           f"{max(failing)} to {smallest} mVpp, not one step apart")
        result[case] = smallest
    return result

