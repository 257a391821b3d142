#!/usr/bin/env python3
"""Offset at the comparator input, trimmed at 1.8 V and 27 C and held, and the untrimmed offset at the replica gate."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import measure, stimulus
from bakdet.detector import TRIM_SUPPLY, TRIM_TEMPERATURE, Conditions, Detector, print_figures


def main() -> None:
    conditions = Conditions.from_environment()

    # the logic trims at 1.8 V and 27 C through the comparator, in fast mode
    fast = Detector(conditions, stimulus.FAST)
    trim_code, points = fast.trim()
    probes = {code: (point["decision"], point["lp"]) for code, point in points.items()}
    null = measure.analog_null(probes)
    analog_code = int(min(max(round(null), 0), 127))

    # untrimmed: the gate shift at the analog null, interpolated between the two probes nearest it
    codes = sorted(points, key=lambda code: (abs(code + 0.5 - null), code))[:2]
    untrimmed = measure.null_point(codes, [points[c]["lp"] for c in codes], [points[c]["gate"] for c in codes],
                                   extrapolate=True)

    # held at the corner in both modes
    held_fast = fast.settled(trim_code, conditions.supply, conditions.temperature)
    held_slow = Detector(conditions, stimulus.SLOW).settled(trim_code, conditions.supply, conditions.temperature)
    print_figures({
        "trimmed_mv": 1e3 * held_fast["lp"],
        "trimmed_slow_mv": 1e3 * held_slow["lp"],
        "untrimmed_mv": 1e3 * untrimmed,
        "trim_code": trim_code,
        "analog_code": analog_code,
        "code_difference": trim_code - analog_code,
        "ngspice_runs": fast.runs + 1,
    })


if __name__ == "__main__":
    main()
