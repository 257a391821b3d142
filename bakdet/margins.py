"""Threshold margins against offset and noise, and the threshold steps that they allow."""

import csv
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasurementError

COLUMNS = ["corner", "mode", "threshold_steps", "lowest_one_mv", "highest_zero_mv", "step_mv", "offset_mv", "noise_mv"]


@dataclass(frozen=True)
class Case:
    """Settled levels at the comparator input of one corner and mode, against the threshold of the run
    that read them (threshold_steps above the trim code), with the 3-sigma offset and the rms noise."""
    corner: str
    mode: str
    threshold_steps: int
    lowest_one_mv: float
    highest_zero_mv: float
    step_mv: float
    offset_mv: float
    noise_mv: float

    def __post_init__(self):
        if self.noise_mv <= 0 or self.step_mv <= 0 or self.offset_mv < 0:
            raise MeasurementError(f"{self.corner} {self.mode}: noise and step must be positive, offset not negative")
        if self.lowest_one_mv <= self.highest_zero_mv:
            raise MeasurementError(f"{self.corner} {self.mode}: the lowest one ({self.lowest_one_mv} mV) is not "
                                   f"above the highest zero ({self.highest_zero_mv} mV)")


def margins(case: Case, steps: int) -> tuple:
    """Margins in noise sigma of the lowest one above the threshold and of the threshold above the
    highest zero, each less the 3-sigma offset, with the threshold moved to the given steps. One more
    step lowers both levels against the threshold by one step."""
    shift = (steps - case.threshold_steps) * case.step_mv
    one = (case.lowest_one_mv - shift - case.offset_mv) / case.noise_mv
    zero = (-(case.highest_zero_mv - shift) - case.offset_mv) / case.noise_mv
    return one, zero


def worst(cases, steps: int) -> tuple:
    """(margin, case, 'one' or 'zero') of the smallest margin over the cases."""
    if not cases:
        raise MeasurementError("no cases to judge")
    found = None
    for case in cases:
        for side, value in zip(("one", "zero"), margins(case, steps)):
            if found is None or value < found[0]:
                found = (value, case, side)
    return found


def choose_steps(cases, target: float, candidates=range(0, 16)) -> int:
    """The fewest steps at which every margin of every case reaches the target.

    The ones' margin grows with the pulse while the zeros' does not, so the lowest threshold that
    keeps the zeros clear also decides the weakest pulses."""
    for steps in candidates:
        if worst(cases, steps)[0] >= target:
            return steps
    best = max(candidates, key=lambda steps: worst(cases, steps)[0])
    value, case, side = worst(cases, best)
    raise MeasurementError(f"no step count reaches {target} sigma; the best is {best} steps, "
                           f"{value:.2f} sigma on the {side}s at {case.corner} ({case.mode})")


def read_cases(path) -> list:
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} does not exist")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise MeasurementError(f"{path} holds no cases")
    cases = []
    for number, row in enumerate(rows, start=2):
        if set(COLUMNS) - set(row) or None in row or None in row.values() or "" in row.values():
            raise MeasurementError(f"{path}, row {number}: needs exactly {', '.join(COLUMNS)}")
        try:
            cases.append(Case(row["corner"], row["mode"], int(row["threshold_steps"]),
                              *(float(row[name]) for name in COLUMNS[3:])))
        except ValueError as error:
            raise MeasurementError(f"{path}, row {number}: {error}") from None
    return cases
