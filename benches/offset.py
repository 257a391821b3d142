#!/usr/bin/env python3
"""Offset at the comparator input, trimmed at 1.8 V and 27 C and held, and the untrimmed offset at the replica gate."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import noise as noise_bench
from bakdet import measure, stimulus
from bakdet.detector import CODE_BITS, TOP_POSITION, TRIM_SUPPLY, TRIM_TEMPERATURE, Conditions, Detector, Session, print_figures

SETTLED_SYMBOLS = 8


def analog_probes(fast: Detector) -> dict:
    """Settled runs at the trim condition with the half step, near the analog null of the low-pass output,
    found from the output alone in one session; by position."""
    stop = fast.start + SETTLED_SYMBOLS * fast.mode.period
    points = {}
    with Session(fast, "untrimmed", TRIM_SUPPLY, TRIM_TEMPERATURE, stop, half_step=True) as session:
        def probe(code):
            points[2 * code + 1] = fast.settled(code, TRIM_SUPPLY, TRIM_TEMPERATURE, SETTLED_SYMBOLS, True, session)
            return int(points[2 * code + 1]["lp"] > 0), points[2 * code + 1]["lp"]

        measure.find_flip(probe)
    return points


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim-corners", required=True,
                        help="corners, comma-separated, at which the logic trims and the trimmed offset is read")
    arguments = parser.parse_args()
    trim_corners = [name for name in arguments.trim_corners.split(",") if name]
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        sys.exit("not run by signoff: SIGNOFF_CORNER unset")
    conditions = Conditions.from_environment()
    fast = Detector(conditions, stimulus.FAST)
    slow = Detector(conditions, stimulus.SLOW)
    figures, runs = {}, 0

    # the logic trims in fast mode with noise at the comparator, or settled runs find the analog null
    trim = None
    if corner in trim_corners:
        trim = fast.trim(noise_bench.trim_spectrum(conditions, "fast"))
        probes = trim.probes
        runs += noise_bench.RUNS_PER_MODE
    else:
        print(f"No trim at {corner}: the trimmed offset is judged at {', '.join(trim_corners)} only, so here the "
              f"untrimmed offset comes from settled runs near the analog null, with no logic run.")
        probes = analog_probes(fast)

    # untrimmed: the gate shift at the analog null, between the two probes nearest it
    null = measure.null_position({position: point["lp"] for position, point in probes.items()})
    nearest = sorted(probes, key=lambda position: (abs(position - null), position))[:2]
    untrimmed = measure.null_point(nearest, [probes[p]["lp"] for p in nearest], [probes[p]["gate"] for p in nearest],
                                   extrapolate=True)
    analog_position = int(min(max(round(null), 0), TOP_POSITION))
    analog_code = int(min(max(round(null / 2), 0), 2**CODE_BITS - 1))
    figures["untrimmed_mv"] = 1e3 * untrimmed
    figures["analog_code"] = analog_code
    figures["analog_position"] = analog_position

    # held at the corner in both modes at the trim position
    if trim:
        held_fast = fast.settled(trim.code, conditions.supply, conditions.temperature, SETTLED_SYMBOLS, trim.half_step)
        held_slow = slow.settled(trim.code, conditions.supply, conditions.temperature, SETTLED_SYMBOLS, trim.half_step)
        figures = {
            "trimmed_mv": 1e3 * held_fast["lp"],
            "trimmed_slow_mv": 1e3 * held_slow["lp"],
            **figures,
            "trim_code": trim.code,
            "trim_half_step": int(trim.half_step),
            "code_difference": trim.code - analog_code,
            "trim_position": trim.position,
            "position_difference": trim.position - analog_position,
            **trim.noise_figures(),
        }
    figures["ngspice_runs"] = runs + fast.runs + slow.runs
    print_figures(figures)


if __name__ == "__main__":
    main()
