#!/usr/bin/env python3
"""Low-pass output and dout of a fresh fast_ber run at tt on the extracted core."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bakdet import datasheet, measure, stimulus
from bakdet.detector import CLOCK_SIGNALS, read_waves

AMPLITUDE = 0.4
SHOWN_SYMBOLS = 20


def simulate(folder: Path) -> Path:
    """One fast_ber run at tt with nominal devices, in a folder emptied first; returns its run folder."""
    if folder.exists():
        shutil.rmtree(folder)
    command = ["signoff", "sim", "signoff/bakdet.toml", "fast_ber", "--corner", "tt", "--samples", "0",
               "--at", f"vin_pp={AMPLITUDE:g}", "--out", str(folder)]
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    runs = sorted(folder.glob("spec/fast_ber/tt_*"))
    if len(runs) != 1:
        raise measure.MeasurementError(f"{len(runs)} fast_ber runs under {folder}, signoff sim exit {result.returncode}")
    return runs[0]


def half_step(bit: float) -> str:
    return " with the half step" if bit else ""


def plot(run: Path, commit: str, output: Path) -> str:
    figures = measure.parse_figures((run / "command.log").read_text(errors="replace"),
                                    ["errors", "trim_code", "trim_half_step", "threshold_code", "threshold_half_step"])
    if figures["errors"] != 0:
        raise measure.MeasurementError(f"the run at tt decided {figures['errors']:g} symbols wrongly")
    waves = read_waves(run / "fast_symbols.dat", CLOCK_SIGNALS)
    mode = stimulus.FAST
    count = stimulus.LEAD_IN_SYMBOLS + 64
    bits = stimulus.prbs7(count)
    start = 2 * mode.period

    # symbols after the first eight, which no row counts
    first = stimulus.LEAD_IN_SYMBOLS
    window = (start + first * mode.period, start + (first + SHOWN_SYMBOLS) * mode.period)
    shown = (waves["time"] >= window[0]) & (waves["time"] <= window[1] + mode.period)
    if shown.sum() < 100:
        raise measure.MeasurementError(f"{run / 'fast_symbols.dat'} does not cover the plotted symbols")
    time = waves["time"][shown] * 1e9

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(9, 4.8), sharex=True,
                                          gridspec_kw={"height_ratios": [2.2, 1]})
    upper.plot(time, 1e3 * waves["lp"][shown], color="tab:blue", linewidth=1, label="lpp - lpn")
    upper.axhline(0, color="tab:red", linestyle="--", linewidth=1, label="threshold")
    for k in range(first, first + SHOWN_SYMBOLS):
        centre = (start + (k + 0.5) * mode.period) * 1e9
        upper.text(centre, 1.0, str(bits[k]), transform=upper.get_xaxis_transform(), ha="center", va="bottom",
                   fontsize=8)
        for axis in (upper, lower):
            axis.axvline((start + (k + 1) * mode.period) * 1e9, color="0.85", linewidth=0.8)
    upper.set_ylabel("Comparator input (mV)")
    upper.legend(loc="lower right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(time, waves["v(dout)"][shown], color="tab:green", linewidth=1)
    lower.set_ylabel("dout (V)")
    lower.set_xlabel("Time (ns)")
    figure.tight_layout()

    caption = (f"Fast mode at tt, {AMPLITUDE * 1e3:.0f} mVpp, nominal devices, from a fresh `signoff sim "
               f"signoff/bakdet.toml fast_ber --corner tt --samples 0 --at vin_pp={AMPLITUDE:g}` on commit {commit}, "
               f"on the {datasheet.SOURCES[datasheet.netlist_of(run.parent.parent.parent, 'fast_ber')]}. "
               f"The trim is code {figures['trim_code']:.0f}{half_step(figures['trim_half_step'])} and the threshold "
               f"code {figures['threshold_code']:.0f}{half_step(figures['threshold_half_step'])}, 5.5 steps above it, "
               f"applied at the replica gate, so the threshold is zero at the "
               f"comparator input. The bits sent are marked above each symbol, and each grey line is a deciding "
               f"clock edge. The run decided all 64 symbols without error.")
    datasheet.save_plot(figure, output, caption)
    return caption


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "transient.png")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "datasheet" / "transient")
    arguments = parser.parse_args()
    commit = datasheet.worktree_commit(ROOT)
    caption = plot(simulate(arguments.folder), commit, arguments.output)
    print(f"{arguments.output}: {caption}")


if __name__ == "__main__":
    main()
