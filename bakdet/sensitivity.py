"""Smallest and largest amplitude that a noiseless run decides without error, by bisection on grids of amplitude."""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from . import measure

STEP_MV = 10
WIDENINGS = 3

# The upper edge starts from the rows' amplitude, which every mode must decide without error, and is looked
# for up to the model's highest amplitude. Its eight steps take the cap, the start and three runs of
# bisection, or the cap alone where it passes. With four runs a case at the lower edge, the eight cases of
# make sensitivity take at most 72 runs while every bracket holds, 12 rounds of six at once.
UPPER_START_MV = 400
UPPER_CAP_MV = 2000
UPPER_STEP_MV = 200

EDGES = ("lower", "upper")
COLUMNS = ["commit", "mode", "corner", "edge", "vin_pp_mv", "errors", "undecided", "lowest_one_mv",
           "highest_zero_mv", "outcome"]


class RunError(measure.MeasurementError):
    """A run that crashed or printed no error count."""


@dataclass
class Run:
    mode: str
    corner: str
    amplitude_mv: int
    edge: str = "lower"
    errors: int = None
    undecided: int = None
    lowest_one_mv: float = None
    highest_zero_mv: float = None
    outcome: str = ""

    @property
    def passed(self) -> bool:
        return self.errors == 0 and self.undecided == 0


def only_rows_missed(output: str) -> bool:
    """Whether signoff sim's output says that the run ended with rows missed and nothing else wrong. A one-off
    run judges every row that reads one of its figures, also rows that the whole run judges at another
    amplitude or corner only, so a clean stream at 2 Vpp can still miss the dump's state-left row."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    missed = [line for line in lines if re.match(r"^row \S+, missed\b", line)]
    # the first line gives the bench's figures, among them its error count, as "name=value" pairs
    others = [line for line in lines if not line.startswith("row ") and not re.search(r":\s*\w+=", line)]
    return bool(missed) and not any(re.search(r"\berror\b|traceback|fail|crash|time-?out", line, re.I)
                                    for line in others)


def run_from_log(mode: str, corner: str, amplitude_mv: int, text: str, edge: str = "lower") -> Run:
    """The run as the bench's log states it; a log without an error count is a run that failed."""
    try:
        figures = measure.parse_figures(text, ["errors", "undecided", "lowest_one_mv", "highest_zero_mv"])
    except measure.MeasurementError as error:
        raise RunError(f"{mode} mode at {corner}, {amplitude_mv} mVpp: {error}") from None
    counts = [figures["errors"], figures["undecided"]]
    if any(count < 0 or count != int(count) for count in counts):
        raise RunError(f"{mode} mode at {corner}, {amplitude_mv} mVpp: counts {counts} are not whole numbers")
    run = Run(mode, corner, amplitude_mv, edge, int(counts[0]), int(counts[1]), figures["lowest_one_mv"],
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


def bisect_upper(run, start_mv: int = UPPER_START_MV, cap_mv: int = UPPER_CAP_MV,
                 step_mv: int = UPPER_STEP_MV) -> tuple:
    """The largest passing amplitude on the grid from start to cap and the failing one a step above it, or the
    cap and None where the cap passes, so that the edge lies above it. The cap is run first, then the start,
    which must pass."""
    if not 0 < start_mv < cap_mv or (cap_mv - start_mv) % step_mv:
        raise ValueError(f"{start_mv} to {cap_mv} mV is not a whole number of {step_mv} mV steps")
    if run(cap_mv).passed:
        return cap_mv, None
    if not run(start_mv).passed:
        raise measure.MeasurementError(f"{start_mv} mVpp fails, so the upper edge has no pass to start from")
    low_mv, high_mv = start_mv, cap_mv
    while high_mv - low_mv > step_mv:
        middle = low_mv + (high_mv - low_mv) // (2 * step_mv) * step_mv
        if run(middle).passed:
            low_mv = middle
        else:
            high_mv = middle
    return low_mv, high_mv


def write_table(path, commit: str, runs) -> None:
    """One row a run, each naming the edge whose search ran it."""
    ordered = sorted(runs, key=lambda run: (run.mode, run.corner, EDGES.index(run.edge), run.amplitude_mv))
    with Path(path).open("w", newline="") as table:
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(COLUMNS)
        for run in ordered:
            writer.writerow([commit, run.mode, run.corner, run.edge, run.amplitude_mv,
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
            if row["edge"] not in EDGES:
                raise ValueError(f"edge {row['edge']!r}")
            run = Run(row["mode"], row["corner"], int(row["vin_pp_mv"]), row["edge"], outcome=row["outcome"])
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


def by_case(runs, edge: str) -> dict:
    """The runs of one edge's searches by mode and corner; a crashed run fails its case."""
    cases = {}
    for run in runs:
        if run.edge == edge:
            cases.setdefault((run.mode, run.corner), []).append(run)
    for (mode, corner), mine in cases.items():
        if any(run.outcome.startswith("crashed") for run in mine):
            raise measure.MeasurementError(f"{mode} mode at {corner} has a crashed run at its {edge} edge")
    return cases


def smallest_passing(runs) -> dict:
    """For each mode and corner, the smallest passing amplitude of the lower edge's runs, which must have a
    failure one step below and no failure above it."""
    result = {}
    for case, mine in by_case(runs, "lower").items():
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


def largest_passing(runs) -> dict:
    """For each mode and corner, the largest passing amplitude of the upper edge's runs and whether the edge
    lies above it, where no run of that search failed. Otherwise a failure must lie one step above it, and
    none below it."""
    result = {}
    for (mode, corner), mine in by_case(runs, "upper").items():
        passing = [run.amplitude_mv for run in mine if run.passed]
        failing = [run.amplitude_mv for run in mine if not run.passed]
        if not passing:
            raise measure.MeasurementError(f"{mode} mode at {corner} has no pass at its upper edge")
        largest = max(passing)
        if not failing:
            result[mode, corner] = (largest, True)
            continue
        if min(failing) < largest:
            raise measure.MeasurementError(f"{mode} mode at {corner} fails at {min(failing)} mVpp, below a pass at "
                                           f"{largest} mVpp of its upper edge")
        if min(failing) - largest != UPPER_STEP_MV:
            raise measure.MeasurementError(f"{mode} mode at {corner}: the upper edge's bisection stops at {largest} "
                                           f"to {min(failing)} mVpp, not one step apart")
        result[mode, corner] = (largest, False)
    return result


@dataclass(frozen=True)
class Window:
    """The smallest and largest amplitude in mVpp decided without error; above says that the largest is the
    cap of the search, which still passed."""
    lowest_mv: int
    highest_mv: int
    above: bool


def windows(runs, cases) -> dict:
    """Both edges of each case asked for, the upper above the lower; a case without both fails."""
    lower, upper = smallest_passing(runs), largest_passing(runs)
    result = {}
    for mode, corner in cases:
        for name, edges in (("lower", lower), ("upper", upper)):
            if (mode, corner) not in edges:
                raise measure.MeasurementError(f"{mode} mode at {corner} has no {name} edge")
        highest, above = upper[mode, corner]
        if highest <= lower[mode, corner]:
            raise measure.MeasurementError(f"{mode} mode at {corner}: the upper edge {highest} mVpp is not above the "
                                           f"lower edge {lower[mode, corner]} mVpp")
        result[mode, corner] = Window(lower[mode, corner], highest, above)
    return result

