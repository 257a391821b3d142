#!/usr/bin/env python3
"""Fast and slow pole of the sign-off run over the corners and the ends of the temperature range."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bakdet import datasheet, measure

CORNERS = {"tt": 27, "ss_cold": -20, "ff_hot": 85}
PANELS = [("fast", "pole_fast", "pole_fast_temperature_ends"), ("slow", "pole_slow", "pole_slow_temperature_ends")]


def points(row: datasheet.Row) -> dict:
    """(corner, temperature) of each value of a pole row."""
    found = {}
    for where, value in row.values:
        match = re.fullmatch(r"(\w+)(?: temp=(-?\d+(?:\.\d+)?))?", where)
        if not match or match[1] not in CORNERS:
            raise measure.MeasurementError(f"row {row.name}: can't read the corner of {where!r}")
        temperature = float(match[2]) if match[2] else CORNERS[match[1]]
        found[(match[1], temperature)] = value
    return found


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "bakdet")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "poles.png")
    arguments = parser.parse_args()

    commit = datasheet.run_commit(arguments.run)
    root = arguments.run.resolve().parents[2]
    rows = {row.name: row for row in datasheet.read_rows(root)}
    datasheet.read_values(arguments.run / "spec" / "values.csv", list(rows.values()))

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, (mode, nominal, ends) in zip(axes, PANELS):
        values = {**points(rows[ends]), **points(rows[nominal])}
        for corner in CORNERS:
            mine = sorted((temperature, value) for (name, temperature), value in values.items() if name == corner)
            if len(mine) < 2:
                raise measure.MeasurementError(f"{mode} pole at {corner}: {len(mine)} temperatures in the run")
            axis.plot(*zip(*mine), marker="o", label=corner)
        limit = rows[nominal]
        if limit.minimum is None or limit.maximum is None:
            raise measure.MeasurementError(f"row {nominal} has no range")
        for bound in (limit.minimum, limit.maximum):
            axis.axhline(bound, color="0.4", linestyle="--", linewidth=1)
        axis.set_title(f"{mode.capitalize()} mode, limits {limit.minimum:g} to {limit.maximum:g} MHz")
        axis.set_xlabel("Temperature (C)")
        axis.set_ylabel("Pole (MHz)")
        axis.set_ylim(limit.minimum * 0.85, limit.maximum * 1.1)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()

    netlist = datasheet.SOURCES[datasheet.netlist_of(arguments.run, "pole")]
    caption = (f"Low-pass pole from the `pole` bench of the sign-off run of commit {commit}, on the {netlist}, "
               f"nominal devices. Each corner keeps its own "
               f"process, supply and passives at -20 C and 85 C, and its own temperature where that is one of them.")
    datasheet.save_plot(figure, arguments.output, caption)
    print(f"{arguments.output}: {caption}")


if __name__ == "__main__":
    main()
