#!/usr/bin/env python3
"""Writes tables/threshold_runs.csv from ber runs, noise runs and a whole run's offsets."""

import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import margins
from bakdet.measure import MeasurementError, parse_figures

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDE = 0.4
LSB_MV = 1e3 * 1.2 / 60 / 128
OFFSET_ROWS = {"fast": "offset_trimmed", "slow": "offset_trimmed_slow"}


def read_offsets(path: Path) -> dict:
    """The larger end of mean and 3 sigma of the trimmed offset, by mode and corner, from a whole run's values.csv."""
    if not path.exists():
        raise MeasurementError(f"{path} does not exist")
    offsets = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            mode = next((mode for mode, name in OFFSET_ROWS.items() if row.get("row") == name), None)
            if mode is None:
                continue
            corner = row["where"].split(",")[0].strip()
            try:
                value = abs(float(row["value"]))
            except ValueError:
                raise MeasurementError(f"{path}: {row['row']} at {corner} is not a number") from None
            offsets.setdefault(mode, {})[corner] = max(value, offsets.get(mode, {}).get(corner, 0.0))
    if set(offsets) != set(OFFSET_ROWS):
        raise MeasurementError(f"{path} holds no {' or '.join(set(OFFSET_ROWS.values()) - set(OFFSET_ROWS))} rows")
    return offsets


def read_noise(folder: Path) -> tuple:
    """(corner, {mode: rms in mV}) from a noise bench's folder."""
    header, log = folder / "header.spice", folder / "command.log"
    if not header.exists() or not log.exists():
        raise MeasurementError(f"{folder} holds no noise run")
    corner = re.match(r"\* (\w+)", header.read_text())
    if not corner:
        raise MeasurementError(f"{header} names no corner")
    figures = parse_figures(log.read_text(errors="replace"), ["fast_uv", "slow_uv"])
    return corner[1], {"fast": figures["fast_uv"] / 1e3, "slow": figures["slow_uv"] / 1e3}


def read_run(folder: Path) -> tuple:
    mode = folder.parent.name.removesuffix("_ber")
    run = margins.read_symbol_run(folder, mode)
    if run["mismatch"] or run["amplitude_pp"] != AMPLITUDE:
        raise MeasurementError(f"{folder} is not a run with nominal devices at {AMPLITUDE} Vpp")
    if run["figures"]["errors"] != 0:
        raise MeasurementError(f"{folder} counted {run['figures']['errors']:g} errors")
    return mode, run


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=Path, help="folders of fast_ber and slow_ber runs, one corner each")
    parser.add_argument("--step-runs", nargs="+", type=Path, default=[],
                        help="runs at another threshold, whose levels give the step at their corner and mode")
    parser.add_argument("--noise", nargs="+", type=Path, required=True, help="folders of noise runs, one corner each")
    parser.add_argument("--offsets", type=Path, required=True, help="values.csv of a whole run")
    parser.add_argument("--note", action="append", default=[], help="a line for the file's header")
    arguments = parser.parse_args()

    noise = dict(read_noise(folder) for folder in arguments.noise)
    offsets = read_offsets(arguments.offsets)

    step_runs = {}
    for folder in arguments.step_runs:
        mode, run = read_run(folder)
        step_runs[run["corner"], mode] = run

    rows = []
    for folder in arguments.runs:
        mode, run = read_run(folder)
        corner = run["corner"]
        if corner not in noise:
            raise MeasurementError(f"no noise run at {corner}")

        # the worst levels that the bench printed must be the ones read here
        levels = run["levels_mv"]
        worst = {"lowest_one_mv": min(levels["one_after_one"], levels["one_after_zero"]),
                 "highest_zero_mv": max(levels["zero_after_zero"], levels["zero_after_one"])}
        for printed, read in worst.items():
            if abs(read - run["figures"][printed]) > 0.01:
                raise MeasurementError(f"{folder}: the waveform reads {read:.3f} mV, the bench printed "
                                       f"{printed} = {run['figures'][printed]:.3f} mV")

        # step at the corner where a second threshold was run, else at the trim condition
        other = step_runs.get((corner, mode))
        if other:
            step, step_at = margins.step_between(*sorted((run, other), key=lambda each: each["threshold"])), "corner"
        else:
            step, step_at = run["figures"]["chain_gain"] * LSB_MV, "trim"

        # The trim of the run left a residue, noise included, that moved its threshold off the null plus its
        # steps. The offset rows bound that residue, so the levels are taken against the null plus the steps.
        residue_steps = run["figures"]["trim_residue_mv"] / (run["figures"]["chain_gain"] * LSB_MV)
        against_null = {kind: level - residue_steps * step for kind, level in levels.items()}

        # a corner without its own offset rows takes the largest of the others
        offset = offsets[mode].get(corner, max(offsets[mode].values()))
        rows.append([corner, mode, run["threshold_steps"], int(run["half_step"]),
                     *(f"{against_null[kind]:.3f}" for kind in margins.KINDS.values()),
                     f"{step:.3f}", step_at, f"{offset:.2f}", f"{noise[corner][mode]:.3f}"])

    command = "python3 scripts/threshold_runs.py " + " ".join(sys.argv[1:])
    print("# Levels at the comparator input just before each deciding edge, by kind of symbol before, from")
    print("# fast_ber and slow_ber at 400 mVpp with nominal devices, each run at the steps given, taken against the")
    print("# null plus the steps: each run's trim residue at the trim condition, in steps, is taken off. The step is")
    print("# read at the corner from a second run at another threshold where there is one, else it is the")
    print("# run's chain gain at the trim condition times the trim step. Noise from the noise bench at the")
    print("# same corner, offset the larger end of mean and 3 sigma of offset_trimmed (slow mode:")
    print("# offset_trimmed_slow) in a whole run, the largest of the corners where a corner has no row.")
    for line in arguments.note:
        print(f"# {line}")
    print(f"# Written by: {command}")
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(margins.COLUMNS)
    writer.writerows(rows)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"threshold_runs: {error}")
