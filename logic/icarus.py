#!/usr/bin/env python3
"""Compile and run one of the trim search's Icarus benches, and pass on its figure."""

import os
import re
import subprocess
import sys
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
DESIGN = [LOGIC / "clock_gate.sv", LOGIC / "trim_search.sv"]
CLOCK_GATE = LOGIC / "bench" / "comparator_clock_gate.sv"
BENCHES = {
    "bench": ([CLOCK_GATE, LOGIC / "bench" / "detector_model.sv", LOGIC / "bench" / "trim_search_bench.sv"],
              "failures"),
    "reset": ([CLOCK_GATE, LOGIC / "bench" / "trim_search_reset.sv"], "unknowns"),
}
# figures for reading only, which must still be printed once each
READINGS = {
    "bench": [f"{mode}_{name}" for mode in ("fast", "slow")
              for name in ("noise_trials", "residue_mean_steps", "residue_sd_steps", "residue_worst_steps",
                           "trials_over_one_step")],
    "reset": [],
}
TIMEOUT = 600


def only_line(output: str, name: str) -> str:
    """The one line 'name = ...' that a bench prints; none or two is a failed bench."""
    values = [line for line in output.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if len(values) != 1:
        raise ValueError(f"the bench printed {len(values)} lines of {name}, not one")
    return values[0]


def figure(output: str, name: str) -> int:
    """The count that a bench prints as 'name = N'; a garbled line is a failed bench."""
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", only_line(output, name))
    if not match:
        raise ValueError(f"unreadable line {only_line(output, name)!r}")
    return int(match[1])


def reading(output: str, name: str) -> float:
    """A figure for reading only, 'name = X' with X a number."""
    match = re.fullmatch(rf"\s*{name}\s*=\s*(-?\d+(?:\.\d+)?)\s*", only_line(output, name))
    if not match:
        raise ValueError(f"unreadable line {only_line(output, name)!r}")
    return float(match[1])


def readings(output: str, bench: str) -> dict:
    """Every figure for reading that the bench must print, by name."""
    return {name: reading(output, name) for name in READINGS[bench]}


def run(bench: str, folder: Path, design=DESIGN, noise_trials=None) -> int:
    """The bench's figure; noise_trials sets the bench's trials a mode in place of its own number."""
    sources, name = BENCHES[bench]
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"trim_search_{bench}.vvp"
    compiled.unlink(missing_ok=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *map(str, design), *map(str, sources)],
                                 cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    sys.stdout.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not compiled.exists():
        raise RuntimeError(f"iverilog failed ({compile_run.returncode})")
    options = [] if noise_trials is None else [f"+noise_trials={noise_trials}"]
    simulation = subprocess.run(["vvp", "-n", str(compiled), *options], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    sys.stdout.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise RuntimeError(f"vvp failed ({simulation.returncode})")
    readings(simulation.stdout, bench)
    return figure(simulation.stdout, name)


def main() -> None:
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or LOGIC.parent / "build" / "icarus")
    try:
        run(sys.argv[1], folder)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
