#!/usr/bin/env python3
"""Margin table of the threshold, from the levels by symbol before, offset and noise in tables/threshold_runs.csv."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import margins
from bakdet.measure import MeasurementError

TARGET = 4.75
MODES = ("fast", "slow")


def steps(text: str) -> float:
    try:
        return margins.check_threshold(float(text))
    except (ValueError, MeasurementError) as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def label(threshold: float) -> str:
    return f"{threshold:g}"


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", default=Path(__file__).resolve().parent.parent / "tables" / "threshold_runs.csv")
    parser.add_argument("--steps", nargs=2, type=steps, metavar=("FAST", "SLOW"),
                        help="judge these thresholds, in steps with an optional half (5.5), rather than the lowest that reaches the target")
    parser.add_argument("--whole", action="store_true", help="choose among whole steps only")
    arguments = parser.parse_args()
    cases = margins.read_cases(arguments.table)
    status = 0

    # threshold of each mode
    chosen = {}
    for position, mode in enumerate(MODES):
        mine = [case for case in cases if case.mode == mode]
        if not mine:
            raise MeasurementError(f"{arguments.table} holds no {mode} cases")
        if arguments.steps:
            chosen[mode] = arguments.steps[position]
        else:
            try:
                chosen[mode] = margins.choose_threshold(mine, TARGET, half_step=not arguments.whole)
            except MeasurementError as error:
                print(f"{mode}: {error}")
                status = 1
                grain = 1.0 if arguments.whole else 0.5
                chosen[mode] = max((grain * k for k in range(int(15 / grain) + 1)),
                                   key=lambda threshold: margins.worst(mine, threshold)[0])
        value, case, kind = margins.worst(mine, chosen[mode])
        verdict = "meets" if value >= TARGET else "misses"
        print(f"{mode}: {label(chosen[mode])} steps, worst margin {value:.2f} sigma on the "
              f"{margins.NAMES[kind]} at {case.corner}, {verdict} {TARGET}")

    # levels and margins at that threshold
    print()
    print("| Corner | Mode | Steps | Zero after zero | Zero after one | One after zero | One after one "
          "| Offset, 3 sigma | Noise sigma | Zero margin | One margin | Levels from |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for case in cases:
        threshold = chosen[case.mode]
        levels = case.levels(threshold)
        kinds = margins.kind_margins(case, threshold)
        zero = min(kinds["zero_after_zero"], kinds["zero_after_one"])
        one = min(kinds["one_after_zero"], kinds["one_after_one"])
        source = f"`{case.mode}_ber` at {label(case.threshold)} steps"
        if threshold != case.threshold:
            source += ", shifted by the corner's step" if case.step_at == "corner" else ", shifted by the trim condition's step"
        print(f"| {case.corner} | {case.mode} | {label(threshold)} | "
              + " | ".join(f"{levels[kind]:.1f} mV" for kind in margins.KINDS.values())
              + f" | {case.offset_mv:.2f} mV | {case.noise_mv:.2f} mV | {zero:.2f} | {one:.2f} | {source} |")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        sys.exit(f"margins: {error}")
