"""Threshold margins against offset and noise, with the symbol before counted, and the thresholds that they allow."""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import detector, stimulus
from .measure import MeasurementError, parse_figures

# The ber bench reads the level this long before each deciding edge.
BEFORE_EDGE = 0.2e-9

# (bit before, bit) in the order of the table's columns
KINDS = {
    (0, 0): "zero_after_zero",
    (1, 0): "zero_after_one",
    (0, 1): "one_after_zero",
    (1, 1): "one_after_one",
}
LEVELS = [f"{kind}_mv" for kind in KINDS.values()]
NAMES = {"zero_after_zero": "zeros after a zero", "zero_after_one": "zeros after a one",
         "one_after_zero": "ones after a zero", "one_after_one": "ones after a one"}
COLUMNS = ["corner", "mode", "threshold_steps", "half_step", *LEVELS, "step_mv", "step_at", "offset_mv", "noise_mv"]
# a step read from two thresholds at the corner itself, or from the chain gain at the trim condition
STEP_SOURCES = ("corner", "trim")


def symbol_levels(time, level, bits, edges, first: int = 1) -> dict:
    """The level just before each deciding edge from symbol first on, the highest over zeros and the
    lowest over ones, for each kind of symbol before. Symbol k is decided at edges[k]."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    if time.ndim != 1 or time.shape != level.shape or time.size < 2:
        raise MeasurementError("time and level must be vectors of the same length, two points or more")
    if not np.all(np.diff(time) > 0) or not np.all(np.isfinite(level)):
        raise MeasurementError("time does not rise throughout or the level is not finite")
    if len(bits) != len(edges) or not 1 <= first < len(bits):
        raise MeasurementError(f"{len(bits)} bits against {len(edges)} edges, counted from symbol {first}")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasurementError("bits must be 0 or 1")
    if edges[first] - BEFORE_EDGE < time[0] or max(edges[first:]) > time[-1]:
        raise MeasurementError(f"the waveform, {time[0]:.4g} s to {time[-1]:.4g} s, "
                               f"does not cover every deciding edge up to {max(edges):.4g} s")

    found = {}
    values = np.interp([edges[k] - BEFORE_EDGE for k in range(first, len(bits))], time, level)
    for k, value in zip(range(first, len(bits)), values):
        key = (bits[k - 1], bits[k])
        if key not in found:
            found[key] = value
        elif bits[k]:
            found[key] = min(found[key], value)
        else:
            found[key] = max(found[key], value)
    missing = [name for key, name in KINDS.items() if key not in found]
    if missing:
        raise MeasurementError(f"the stream has no {', '.join(missing)}")
    return {name: float(found[key]) for key, name in KINDS.items()}


def read_symbol_run(folder, mode_name: str) -> dict:
    """Levels in mV by kind of symbol before, from the symbol run that a ber bench left in folder, with
    the threshold it ran at above the trim, in steps, and the figures it printed. The stream's length and
    the threshold's half step are read from the run's own deck."""
    folder = Path(folder)
    if mode_name not in stimulus.MODES:
        raise MeasurementError(f"mode must be one of {', '.join(stimulus.MODES)}, not {mode_name!r}")
    mode = stimulus.MODES[mode_name]
    deck, log, header = folder / f"{mode.name}_symbols.sp", folder / "command.log", folder / "header.spice"
    for path in (deck, log, header):
        if not path.exists():
            raise MeasurementError(f"{path} does not exist")

    # corner, amplitude and mismatch from the sign-off header
    header_text = header.read_text()
    title = re.match(r"\* (\w+)(?: .*?)?vin_pp=([\d.]+)", header_text)
    switch = re.search(r"^\.param MC_MM_SWITCH=(\d)", header_text, re.MULTILINE)
    if not title or not switch:
        raise MeasurementError(f"{header} names no corner and amplitude, or no mismatch switch")

    # stream length and half step from the deck
    text = deck.read_text()
    stop = re.search(r"^tran \S+ (\S+)", text, re.MULTILINE)
    half = re.search(r"^Vhalf half_source 0 (\S+)$", text, re.MULTILINE)
    if not stop or not half:
        raise MeasurementError(f"{deck} has no transient or no half-step source")
    # the run stops one period after the last deciding edge, which is n + 2 periods in
    symbols = float(stop[1]) / mode.period - 3
    if abs(symbols - round(symbols)) > 1e-3 or round(symbols) <= stimulus.LEAD_IN_SYMBOLS:
        raise MeasurementError(f"{deck} stops at {stop[1]} s, not at the end of a whole stream")

    # levels before each deciding edge
    run = detector.Detector(None, mode)
    bits = stimulus.prbs7(round(symbols))
    edges = [run.symbol_edge(k) for k in range(len(bits))]
    waves = detector.read_waves(folder / f"{mode.name}_symbols.dat", detector.CLOCK_SIGNALS)
    levels = symbol_levels(waves["time"], waves["lp"], bits, edges, stimulus.LEAD_IN_SYMBOLS)

    figures = parse_figures(log.read_text(errors="replace"),
                            ["errors", "trim_code", "trim_half_step", "threshold_code", "threshold_half_step",
                             "trim_residue_mv", "chain_gain", "lowest_one_mv", "highest_zero_mv"])

    # The trim and the threshold are positions on the half-step grid, so the half step of either counts.
    if (float(half[1]) > 0) != (figures["threshold_half_step"] > 0):
        raise MeasurementError(f"{deck} holds the half step {'on' if float(half[1]) > 0 else 'off'}, but the bench "
                               f"printed threshold_half_step = {figures['threshold_half_step']:g}")
    half_steps = round(2 * (figures["threshold_code"] - figures["trim_code"])
                       + figures["threshold_half_step"] - figures["trim_half_step"])
    steps, half_step = half_steps // 2, half_steps % 2 == 1
    return {
        "corner": title[1],
        "amplitude_pp": float(title[2]),
        "mismatch": switch[1] == "1",
        "levels_mv": {name: 1e3 * value for name, value in levels.items()},
        "half_step": half_step,
        "threshold_steps": steps,
        "threshold": steps + 0.5 * half_step,
        "figures": figures,
    }


@dataclass(frozen=True)
class Case:
    """Levels at the comparator input of one corner and mode by kind of symbol before, against the
    threshold of the run that read them (threshold_steps above the trim code, plus half a step if
    half_step), with the step and where it was read, the 3-sigma offset and the rms noise."""
    corner: str
    mode: str
    threshold_steps: int
    half_step: bool
    zero_after_zero_mv: float
    zero_after_one_mv: float
    one_after_zero_mv: float
    one_after_one_mv: float
    step_mv: float
    step_at: str
    offset_mv: float
    noise_mv: float

    def __post_init__(self):
        if self.noise_mv <= 0 or self.step_mv <= 0 or self.offset_mv < 0:
            raise MeasurementError(f"{self.corner} {self.mode}: noise and step must be positive, offset not negative")
        if self.step_at not in STEP_SOURCES:
            raise MeasurementError(f"{self.corner} {self.mode}: the step is read at {' or '.join(STEP_SOURCES)}, "
                                   f"not {self.step_at!r}")
        if min(self.one_after_zero_mv, self.one_after_one_mv) <= max(self.zero_after_zero_mv, self.zero_after_one_mv):
            raise MeasurementError(f"{self.corner} {self.mode}: the lowest one is not above the highest zero")

    @property
    def threshold(self) -> float:
        return self.threshold_steps + 0.5 * self.half_step

    def levels(self, threshold: float) -> dict:
        """Each kind's level against a threshold of the given steps. Half a step more lowers every level by half a step."""
        shift = (threshold - self.threshold) * self.step_mv
        return {kind: getattr(self, f"{kind}_mv") - shift for kind in KINDS.values()}


def step_between(low: dict, high: dict) -> float:
    """The step in mV at the corner from two read_symbol_run results at different thresholds. Every kind
    must move alike within 10%."""
    span = high["threshold"] - low["threshold"]
    if span <= 0:
        raise MeasurementError("the two runs must be at rising thresholds")
    steps = [(low["levels_mv"][kind] - high["levels_mv"][kind]) / span for kind in KINDS.values()]
    if min(steps) <= 0 or max(steps) > 1.1 * min(steps):
        raise MeasurementError(f"the kinds move by {', '.join(f'{step:.2f}' for step in steps)} mV a step, not alike")
    return float(np.mean(steps))


def check_threshold(threshold: float) -> float:
    if threshold < 0 or (2 * threshold) % 1:
        raise MeasurementError(f"a threshold is a whole number of steps with an optional half step, not {threshold}")
    return threshold


def kind_margins(case: Case, threshold: float) -> dict:
    """Margin of each kind in noise sigma, less the 3-sigma offset: a one's level above the threshold,
    the threshold above a zero's level."""
    check_threshold(threshold)
    return {kind: ((level if kind.startswith("one") else -level) - case.offset_mv) / case.noise_mv
            for kind, level in case.levels(threshold).items()}


def worst(cases, threshold: float) -> tuple:
    """(margin, case, kind) of the smallest margin over the cases."""
    if not cases:
        raise MeasurementError("no cases to judge")
    found = None
    for case in cases:
        for kind, value in kind_margins(case, threshold).items():
            if found is None or value < found[0]:
                found = (value, case, kind)
    return found


def choose_threshold(cases, target: float, half_step: bool = True, highest: int = 15) -> float:
    """The lowest threshold at which every margin of every case reaches the target, in half steps or in whole steps."""
    grain = 0.5 if half_step else 1.0
    candidates = [grain * k for k in range(int(highest / grain) + 1)]
    for threshold in candidates:
        if worst(cases, threshold)[0] >= target:
            return threshold
    best = max(candidates, key=lambda threshold: worst(cases, threshold)[0])
    value, case, kind = worst(cases, best)
    raise MeasurementError(f"no threshold reaches {target} sigma; the best is {best:g} steps, "
                           f"{value:.2f} sigma on the {NAMES[kind]} at {case.corner} ({case.mode})")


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
            if row["half_step"] not in ("0", "1"):
                raise ValueError(f"half_step is 0 or 1, not {row['half_step']!r}")
            cases.append(Case(row["corner"], row["mode"], int(row["threshold_steps"]), row["half_step"] == "1",
                              *(float(row[name]) for name in LEVELS), float(row["step_mv"]), row["step_at"],
                              float(row["offset_mv"]), float(row["noise_mv"])))
        except ValueError as error:
            raise MeasurementError(f"{path}, row {number}: {error}") from None
    return cases
