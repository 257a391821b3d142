#!/usr/bin/env python3
"""Symbol error rate against amplitude from the model, with the parameters of the sign-off run's model bench."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bakdet import datasheet, measure

CORNERS = ["tt", "ss_cold", "ff_hot"]
MODES = [("fast", 4, "-"), ("slow", 16, "--")]
AMPLITUDES_MV = np.arange(100, 501, 1)
ROW_AMPLITUDE_MV = 400


def model_figures(run: Path) -> dict:
    """The model bench's figures at each corner, or None for a run made while the model was pending."""
    if not datasheet.model_in_run(run):
        return None
    return {corner: datasheet.all_figures(run / "spec" / "model" / corner / "command.log") for corner in CORNERS}


def plot(figures: dict, model_class, commit: str, output: Path) -> str:
    figure, axis = plt.subplots(figsize=(7, 4.2))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        model = model_class.from_figures(figures[corner])
        for mode, pulses, style in MODES:
            rates = [model.error_rate(amplitude / 1e3, pulses, mode) for amplitude in AMPLITUDES_MV]
            if not all(np.isfinite(rates)) or min(rates) < 0 or max(rates) > 1:
                raise measure.MeasurementError(f"the model's error rate at {corner} in {mode} mode leaves 0 to 1")
            axis.semilogy(AMPLITUDES_MV, np.maximum(rates, 1e-12), style, color=colour,
                          label=f"{corner}, {pulses} pulses ({mode} pole)")
    for rate in (1e-3, 1e-6):
        axis.axhline(rate, color="0.5", linewidth=0.8, linestyle=":")
    axis.axvline(ROW_AMPLITUDE_MV, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_ylim(1e-9, 1)
    axis.set_xlabel("Input amplitude (mVpp, differential)")
    axis.set_ylabel("Symbol error rate")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    caption = (f"Symbol error rate of the model against amplitude, with the parameters that the `model` bench printed "
               f"at each corner in the sign-off run of commit {commit}. Its noise is the estimate from .noise, so the "
               f"curves are estimates too. Each curve rises again where the residue of the ones before a zero "
               f"lifts it towards the threshold, and the dotted line marks the binding rows' {ROW_AMPLITUDE_MV} mVpp.")
    datasheet.save_plot(figure, output, caption)
    return caption


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "bakdet")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "error_rate.png")
    arguments = parser.parse_args()
    commit = datasheet.run_commit(arguments.run)
    figures = model_figures(arguments.run)
    if figures is None:
        arguments.output.unlink(missing_ok=True)
        print(f"no error-rate plot: the model is pending in the run of commit {commit}")
        return
    from bakdet.model import Model

    caption = plot(figures, Model, commit, arguments.output)
    print(f"{arguments.output}: {caption}")


if __name__ == "__main__":
    main()
