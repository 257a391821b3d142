#!/usr/bin/env python3
"""Noiseless window of amplitude of the extracted core in each mode, by bisection on the symbol benches' runs."""

import argparse
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bakdet import measure, sensitivity

CORNERS = ["ss_cold", "ff_hot"]
MODES = ["fast", "slow", "fast_dump", "slow_dump"]
TIMEOUT = 3600

# From the square law on the levels of fast_ber at 400 mVpp with the threshold at 5.5 steps, the ones after
# a zero meet the threshold near 245 mVpp at ss_cold and 305 mVpp at ff_hot, and the comparator needs about
# 2 mV more. Each bracket holds that with 15 to 25 mV to spare.
# Without noise or offset, the model of the sign-off run of commit 1a8cb8a puts the ones after a zero at the
# threshold within 5% of the edges that these brackets found. In dump mode the square law on the levels of
# note "Dump mode's threshold" puts a one at the threshold, 6.5 steps fast and 5.5 slow, near 253 and 235 mVpp
# at ss_cold and 309 and 298 mVpp at ff_hot, which the dump brackets hold with 15 to 25 mV to spare.
BRACKETS = {"fast": {"ss_cold": (230, 270), "ff_hot": (290, 330)},
            "slow": {"ss_cold": (230, 270), "ff_hot": (290, 330)},
            "fast_dump": {"ss_cold": (230, 270), "ff_hot": (290, 330)},
            "slow_dump": {"ss_cold": (210, 250), "ff_hot": (280, 320)}}


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "spice", "benches",
                              "bakdet", "layout", "signoff"], cwd=ROOT, capture_output=True, text=True)
    if changed.returncode != 0 or changed.stdout.strip():
        raise SystemExit("the circuit, benches or layout differ from the commit; commit them first, so that the "
                         "table names what ran:\n" + changed.stdout + changed.stderr)
    return head.stdout.strip()


class Runner:
    def __init__(self, mode: str, corner: str, edge: str, output: Path, slots: threading.Semaphore, record):
        self.mode, self.corner, self.edge = mode, corner, edge
        self.output, self.slots, self.record = output, slots, record

    def __call__(self, amplitude_mv: int) -> sensitivity.Run:
        folder = self.output / f"{self.mode}_{self.corner}_{self.edge}_{amplitude_mv}mV"
        command = ["signoff", "sim", "signoff/bakdet.toml", f"{self.mode}_ber", "--corner", self.corner,
                   "--samples", "0", "--at", f"vin_pp={amplitude_mv / 1000:g}", "--out", str(folder)]
        environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
        with self.slots:
            print(f"{self.mode} {self.corner} {self.edge} edge, {amplitude_mv} mVpp: running", flush=True)
            try:
                result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                                        timeout=TIMEOUT)
                status, output = result.returncode, result.stdout + result.stderr
            except subprocess.TimeoutExpired:
                status, output = f"time-out after {TIMEOUT} s", ""
        logs = sorted(folder.glob(f"spec/{self.mode}_ber/{self.corner}_*/command.log"))
        try:
            if len(logs) != 1:
                raise sensitivity.RunError(f"{len(logs)} bench logs under {folder}, exit {status}")
            run = sensitivity.run_from_log(self.mode, self.corner, amplitude_mv, logs[0].read_text(errors="replace"),
                                           self.edge)
            if status != 0 and run.passed and not (status == 1 and sensitivity.only_rows_missed(output)):
                raise sensitivity.RunError(f"signoff sim ended with {status} after a clean run in {folder}")
        except sensitivity.RunError as error:
            self.record(sensitivity.Run(self.mode, self.corner, amplitude_mv, self.edge, outcome=f"crashed: {error}"))
            raise
        self.record(run)
        print(f"{self.mode} {self.corner} {self.edge} edge, {amplitude_mv} mVpp: {run.errors} errors, "
              f"{run.undecided} undecided", flush=True)
        return run


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "sensitivity")
    parser.add_argument("--table", type=Path, default=ROOT / "tables" / "sensitivity.csv")
    arguments = parser.parse_args()
    revision = commit()

    runs, lock = [], threading.Lock()

    def record(run):
        with lock:
            runs.append(run)
            sensitivity.write_table(arguments.table, revision, runs)

    # both edges of every case at once, each search on its own
    slots = threading.Semaphore(arguments.jobs)
    cases = [(mode, corner) for mode in MODES for corner in CORNERS]
    with ThreadPoolExecutor(2 * len(cases)) as pool:
        futures = {}
        for mode, corner in cases:
            lower = Runner(mode, corner, "lower", arguments.output, slots, record)
            upper = Runner(mode, corner, "upper", arguments.output, slots, record)
            futures[mode, corner, "lower"] = pool.submit(sensitivity.bisect, lower, *BRACKETS[mode][corner])
            futures[mode, corner, "upper"] = pool.submit(sensitivity.bisect_upper, upper)

    failed = False
    for (mode, corner, edge), future in futures.items():
        try:
            passing, failing = future.result()
        except measure.MeasurementError as error:
            print(f"{mode} mode at {corner}, {edge} edge: {error}", file=sys.stderr)
            failed = True
            continue
        if failing is None:
            print(f"{mode} mode at {corner}, {edge} edge: no error at {passing} mVpp, the cap, so the edge lies "
                  f"above it")
        else:
            print(f"{mode} mode at {corner}, {edge} edge: no error at {passing} mVpp, errors at {failing} mVpp")
    if not failed:
        try:
            sensitivity.windows(runs, cases)
        except measure.MeasurementError as error:
            print(error, file=sys.stderr)
            failed = True
    print(f"{len(runs)} runs of commit {revision} in {arguments.table}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
