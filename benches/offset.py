#!/usr/bin/env python3
"""Offset at the comparator input, trimmed at 1.8 V and 27 C and held, and the untrimmed offset at the replica gate."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import measure, stimulus
from bakdet.detector import TRIM_SUPPLY, TRIM_TEMPERATURE, Conditions, Detector, print_figures


def main() -> None:
    conditions = Conditions.from_environment()
    # the specification judges slow mode cold and fast mode hot
    mode = stimulus.SLOW if conditions.temperature < TRIM_TEMPERATURE else stimulus.FAST
    detector = Detector(conditions, mode)

    # trim at 1.8 V and 27 C
    trim_code, points = detector.trim()
    pair = measure.bracket(points, trim_code)
    untrimmed = measure.null_point(pair, [points[c]["lp"] for c in pair], [points[c]["gate"] for c in pair],
                                   extrapolate=trim_code in (0, 127))

    # held at the corner
    held = detector.settled(trim_code, conditions.supply, conditions.temperature)
    if (conditions.supply, conditions.temperature) == (TRIM_SUPPLY, TRIM_TEMPERATURE):
        assert abs(held["lp"] - points[trim_code]["lp"]) < 1e-4, "the held run does not repeat the trim run"
    print_figures({
        "trimmed_mv": 1e3 * held["lp"],
        "untrimmed_mv": 1e3 * untrimmed,
        "trim_code": trim_code,
        "residue_mv": 1e3 * points[trim_code]["lp"],
        "mode_slow": int(mode is stimulus.SLOW),
    })


if __name__ == "__main__":
    main()
