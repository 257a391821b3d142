#!/usr/bin/env python3
"""Compile and run one of the trim search's Icarus benches, and pass on its figure."""

import os
import re
import subprocess
import sys
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
DESIGN = [LOGIC / "trim_search.sv"]
BENCHES = {
    "bench": ([LOGIC / "bench" / "detector_model.sv", LOGIC / "bench" / "trim_search_bench.sv"], "failures"),
    "reset": ([LOGIC / "bench" / "trim_search_reset.sv"], "unknowns"),
}
TIMEOUT = 600


def figure(output: str, name: str) -> int:
    """The one line 'name = N' that a bench prints; none, two or a garbled one is a failed bench."""
    values = [line for line in output.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if len(values) != 1:
        raise ValueError(f"the bench printed {len(values)} lines of {name}, not one")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", values[0])
    if not match:
        raise ValueError(f"unreadable line {values[0]!r}")
    return int(match[1])


def run(bench: str, folder: Path, design=DESIGN) -> int:
    sources, name = BENCHES[bench]
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"trim_search_{bench}.vvp"
    compiled.unlink(missing_ok=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *map(str, design), *map(str, sources)],
                                 cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    sys.stdout.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not compiled.exists():
        raise RuntimeError(f"iverilog failed ({compile_run.returncode})")
    simulation = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    sys.stdout.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise RuntimeError(f"vvp failed ({simulation.returncode})")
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
