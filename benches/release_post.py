#!/usr/bin/env python3
"""Release times from the release deck: the latest time at which lpp, lpn or their difference is last
more than 1 mV from its value 20 symbols later, at the same clock phase."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import measure

PERIODS = {"fast": 1 / 60e6, "slow": 1 / 16e6}
BAND = 1e-3
HORIZON = 10
# the time grids of two clock periods may differ by a few ps on the kick's edge
JITTER = 25e-12


def release_time(data, period: float) -> float:
    time, lpp, lpn, sleep, supply = (data[:, k] for k in range(5))
    falling = [k for k in range(1, len(time)) if sleep[k - 1] >= supply[k] / 2 > sleep[k]]
    if len(falling) != 1:
        raise measure.MeasurementError(f"sleep falls {len(falling)} times in the run, not once")
    release = time[falling[0]]
    return max(measure.settling_against_later(time, wave, release, 20 * period, HORIZON * period, BAND, JITTER)
               for wave in (lpp, lpn, lpp - lpn))


def main() -> None:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for mode, period in PERIODS.items():
        data = measure.read_table(folder / f"{mode}.dat", 5)
        print(f"{mode}_ns = {release_time(data, period) * 1e9:.3f}")


if __name__ == "__main__":
    main()
