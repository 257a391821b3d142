#!/usr/bin/env python3
"""Poles from the pole deck's AC runs, refused unless the equalizers were off."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import measure


def main() -> None:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for mode in ("fast", "slow"):
        operating = measure.read_table(folder / f"{mode}_op.dat", 3, rows=1)
        eq, supply = operating[0, 1], operating[0, 2]
        if eq > 0.1 * supply:
            raise measure.MeasurementError(f"{mode} mode: the equalizers are on (eq = {eq:.3f} V) at the operating point")
        response = measure.read_table(folder / f"{mode}_ac.dat", 2)
        print(f"{mode}_mhz = {measure.pole_frequency(response[:, 0], response[:, 1]) / 1e6:.4f}")


if __name__ == "__main__":
    main()
