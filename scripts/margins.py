#!/usr/bin/env python3
"""Margin table of the threshold steps, from the settled levels, offset and noise in tables/threshold_runs.csv."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import margins

TARGET = 4.75


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", default=Path(__file__).resolve().parent.parent / "tables" / "threshold_runs.csv")
    parser.add_argument("--steps", nargs=2, type=int, metavar=("FAST", "SLOW"),
                        help="judge these steps rather than the fewest that reach the target")
    arguments = parser.parse_args()
    cases = margins.read_cases(arguments.table)

    chosen = {}
    for position, mode in enumerate(("fast", "slow")):
        mine = [case for case in cases if case.mode == mode]
        if arguments.steps:
            chosen[mode] = arguments.steps[position]
        else:
            chosen[mode] = margins.choose_steps(mine, TARGET)
        value, case, side = margins.worst(mine, chosen[mode])
        print(f"{mode}: {chosen[mode]} steps, worst margin {value:.2f} sigma on the {side}s at {case.corner}")

    print()
    print("| Corner | Mode | Steps | Lowest one | Highest zero | Offset, 3 sigma | Noise sigma | One margin | Zero margin | Levels from |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for case in cases:
        steps = chosen[case.mode]
        shift = (steps - case.threshold_steps) * case.step_mv
        one, zero = margins.margins(case, steps)
        source = f"`{case.mode}_ber` at {case.threshold_steps} steps" + (", shifted" if shift else "")
        print(f"| {case.corner} | {case.mode} | {steps} | {case.lowest_one_mv - shift:.1f} mV | "
              f"{case.highest_zero_mv - shift:.1f} mV | {case.offset_mv:.2f} mV | {case.noise_mv:.2f} mV | "
              f"{one:.1f} | {zero:.1f} | {source} |")


if __name__ == "__main__":
    main()
