#!/usr/bin/env python3
"""Write doc/datasheet.md from its template, the sign-off run, the sensitivity table and the plots."""

import argparse
import json
import re
import string
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bakdet import datasheet, measure, sensitivity
from bakdet.model import HIGHEST_AMPLITUDE

CORNERS = ["tt", "ss_cold", "ff_hot"]
UNITS = {"uA": "µA", "degrees": "°"}
STATUS = {"pass": "met", "fail": "missed"}
SENSITIVITY_RATES = ["1e3", "1e6"]
WINDOW_MODES = ["fast", "slow", "fast_dump", "slow_dump"]
WINDOW_CORNERS = ["ss_cold", "ff_hot"]
NOISE_FIGURES = ["fast_noise_uv", "slow_noise_uv"]
READING = [
    ("fast_ber", "squarer_gain", "Squarer gain, gate to sq - rp", "{:.2f}"),
    ("fast_ber", "chain_gain", "Chain gain, replica gate to the comparator input", "{:.1f}"),
    ("fast_ber", "sq_v", "sq, settled over quiet symbols", "{:.3f} V"),
    ("fast_ber", "trim_code", "Trim code", "{:.0f}"),
    ("fast_ber", "trim_half_step", "Half step of the trim", "{:.0f}"),
    ("fast_ber", "trim_noise_sigma_mv", "Noise on each decision of the trim, estimate", "{:.2f} mV"),
    ("fast_ber", "trim_residue_mv", "Low-pass output left at the trim position, at the trim condition", "{:.2f} mV"),
    ("fast_ber", "signal_mv", "Settled signal at the comparator input", "{:.1f} mV"),
    ("fast_ber", "lowest_one_mv", "Lowest one above the threshold, whatever the symbol before", "{:.1f} mV"),
    ("fast_ber", "highest_zero_mv", "Highest zero against the threshold, whatever the symbol before", "{:.1f} mV"),
    ("loop", "dc_gain_db", "Loop gain of the vcm loop at DC", "{:.1f} dB"),
    ("loop", "crossing_mhz", "Loop crossing frequency", "{:.0f} MHz"),
]


def number(value) -> str:
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit(row: datasheet.Row) -> str:
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}"
    if row.maximum is not None:
        return f"at most {number(row.maximum)}"
    return f"at least {number(row.minimum)}"


def source(run: Path, bench: str) -> str:
    if bench == "model":
        return "model, against the extracted core"
    if bench.startswith("logic"):
        return "logic"
    return {"extracted": "extracted core", "schematic": "schematic"}[datasheet.netlist_of(run, bench)]


def rows_table(run: Path, rows: list, statuses: dict, pending: dict) -> tuple:
    lines = ["| Row | Min | Typ | Max | Unit | Limit | Status | Source, bench |", "|---|---|---|---|---|---|---|---|"]
    waiting = []
    for row in rows:
        reason = datasheet.row_pending(pending, row.name)
        least, typical, greatest = datasheet.summary(row)
        if not row.values:
            if reason is None:
                raise measure.MeasurementError(f"row {row.name} has no value in the run and is not pending")
            status, where = "missing", f"{row.bench}, not run"
            waiting.append(f"- {row.name}: {reason}")
        else:
            if row.name not in statuses:
                raise measure.MeasurementError(f"report.json has no verdict for row {row.name}")
            status = STATUS.get(statuses[row.name], "missed")
            if reason is not None:
                status += ", pending"
                waiting.append(f"- {row.name}: {reason}")
            if row.stretch:
                status += " (stretch)"
            where = f"{source(run, row.bench)}, `{row.bench}`"
        lines.append(f"| `{row.name}`: {row.about} | {number(least)} | {number(typical)} | {number(greatest)} | "
                     f"{UNITS.get(row.unit, row.unit)} | {limit(row)} | {status} | {where} |")
    return "\n".join(lines), waiting


def corners_table(root: Path) -> str:
    with (root / "signoff" / "bakdet.limits.toml").open("rb") as handle:
        corners = tomllib.load(handle)["corner"]
    lines = ["| Corner | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typical')} |")
    return "\n".join(lines)


def reading_table(run: Path) -> str:
    netlist = datasheet.SOURCES[datasheet.netlist_of(run, "fast_ber")]
    lines = [f"The benches also print figures that no row judges, which show where the budgets stand. These are "
             f"from the same run with nominal devices, on the {netlist}. The `fast_ber` figures are at 400 mVpp in "
             f"fast mode.", "",
             f"| Figure | {' | '.join(CORNERS)} |", "|---|---|---|---|"]
    folders = {"fast_ber": "{}_vin_pp_0.4", "loop": "{}"}
    for bench, name, label, style in READING:
        values = [datasheet.bench_figures(run, bench, folders[bench].format(corner), [name])[name]
                  for corner in CORNERS]
        lines.append(f"| {label} (`{bench}.{name}`) | " + " | ".join(style.format(value) for value in values) + " |")
    return "\n".join(lines)


def not_reached(text: str, name: str) -> bool:
    """Whether the model bench's log says that it did not reach a figure."""
    return re.search(rf"^{name} not reached:", text, re.MULTILINE) is not None


def model_window(run: Path, corner: str, mode: str) -> tuple:
    """Both edges of the model bench's window at 1e-6 in one mode, as text; an edge that the bench says it did
    not reach is written as such, and one missing without that line fails."""
    log = run / "spec" / "model" / corner / "command.log"
    figures = datasheet.all_figures(log)
    text = log.read_text(errors="replace")
    low, high = f"{mode}_1e6_mvpp", f"{mode}_1e6_high_mvpp"
    if low not in figures:
        if not not_reached(text, low):
            raise measure.MeasurementError(f"{log} gives no {low}")
        return "not reached", "not reached"
    if high in figures:
        return f"{figures[low]:.0f} mVpp", f"{figures[high]:.0f} mVpp"
    if not not_reached(text, high):
        raise measure.MeasurementError(f"{log} gives no {high}")
    return f"{figures[low]:.0f} mVpp", f"not reached up to {1e3 * HIGHEST_AMPLITUDE:.0f} mVpp"


def windows_section(run: Path, commit: str, table: Path) -> str:
    """Each mode's window of amplitude at both corners, from the model at 1e-6 and from the noiseless runs."""
    table_commit, runs = sensitivity.read_table(table)
    cases = [(mode, corner) for mode in WINDOW_MODES for corner in WINDOW_CORNERS]
    noiseless = sensitivity.windows(runs, cases)
    modelled = datasheet.model_in_run(run)
    lines = [f"Each mode's window of amplitude at the two corners comes from the model at an error rate of 1e-6, "
             f"from the `model` bench of the run of commit {commit}, and from the noiseless runs of `make "
             f"sensitivity` on commit {table_commit}, each a `signoff sim` of the mode's symbol bench with nominal "
             f"devices on the {datasheet.SOURCES['extracted']}.", "",
             "| Mode | Corner | Window | From | To | Source |", "|---|---|---|---|---|---|"]
    for mode, corner in cases:
        if modelled:
            low, high = model_window(run, corner, mode)
        else:
            low = high = "missing, the model is pending"
        lines.append(f"| {mode} | {corner} | error rate 1e-6 or less | {low} | {high} | model, `model` bench |")
        window = noiseless[mode, corner]
        high = f"not reached up to {window.highest_mv} mVpp" if window.above else f"{window.highest_mv} mVpp"
        lines.append(f"| {mode} | {corner} | no error, noiseless | {window.lowest_mv} mVpp | {high} | "
                     f"extracted core, `{mode}_ber` |")
    return "\n".join(lines)


def model_sensitivity(run: Path, corner: str) -> dict:
    """The model bench's window of amplitude at each rate and its rate at 400 mVpp, as text. A window that the
    bench says is closed or open at the top is shown as such, and a figure missing without that line fails."""
    log = run / "spec" / "model" / corner / "command.log"
    figures = datasheet.all_figures(log)
    text = log.read_text(errors="replace")
    shown = {}
    for mode in ("fast", "slow"):
        for rate in SENSITIVITY_RATES:
            low, high = f"{mode}_{rate}_mvpp", f"{mode}_{rate}_high_mvpp"
            if low not in figures:
                if not not_reached(text, low):
                    raise measure.MeasurementError(f"{log} gives no {low}")
                shown[mode, rate] = "not reached"
            elif high in figures:
                shown[mode, rate] = f"{figures[low]:.0f} to {figures[high]:.0f} mVpp"
            elif not_reached(text, high):
                shown[mode, rate] = f"{figures[low]:.0f} mVpp and above"
            else:
                raise measure.MeasurementError(f"{log} gives no {high}")
        rate_name = f"{mode}_400mv_rate"
        if rate_name not in figures:
            raise measure.MeasurementError(f"{log} gives no {rate_name}")
        shown[mode, "400mv"] = f"{figures[rate_name]:.1e}"
    return shown


def model_sections(run: Path, commit: str, error_rate_plot: Path) -> tuple:
    if not datasheet.model_in_run(run):
        return ("The model is not in this run yet, so its sensitivity at 1e-3 and 1e-6 is missing.",
                "The model is not in this run yet, so the noise estimate that it carries from .noise is missing.",
                "The error-rate curves are missing until the model is in the run.")
    sensitivities = {corner: model_sensitivity(run, corner) for corner in CORNERS}
    noise = {corner: datasheet.bench_figures(run, "model", corner, NOISE_FIGURES) for corner in CORNERS}
    sensitivity_lines = [
        f"The model's sensitivity comes from the `model` bench of the run of commit {commit}. It takes the noise "
        f"estimate below and the trimmed offset at the specification's bound of 10 mV, set against each decision, "
        f"and being built on an estimate of the noise it is an estimate too.", "",
        f"| Mode | Pulses a symbol | Figure | {' | '.join(CORNERS)} |", "|---|---|---|---|---|---|"]
    for mode, pulses in (("fast", 4), ("slow", 16)):
        for rate in SENSITIVITY_RATES:
            values = " | ".join(sensitivities[corner][mode, rate] for corner in CORNERS)
            sensitivity_lines.append(f"| {mode} | {pulses} | amplitude at 1e-{rate[-1]} or less | {values} |")
        values = " | ".join(sensitivities[corner][mode, "400mv"] for corner in CORNERS)
        sensitivity_lines.append(f"| {mode} | {pulses} | error rate at 400 mVpp | {values} |")
    noise_lines = [
        "ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise at the "
        "comparator input is an estimate. The model takes it from .noise at the low-pass output from the released "
        f"operating point, with the comparator's own noise added, as the `model` bench printed it in the run of "
        f"commit {commit}.", "",
        f"| rms at the comparator input, estimate | {' | '.join(CORNERS)} |", "|---|---|---|---|"]
    for mode in ("fast", "slow"):
        values = " | ".join(f"{noise[corner][f'{mode}_noise_uv'] / 1e3:.2f} mV" for corner in CORNERS)
        noise_lines.append(f"| {mode.capitalize()} mode | {values} |")
    error_rate = (f"![Symbol error rate against amplitude]({error_rate_plot.name})\n\n"
                  f"*{datasheet.read_caption(error_rate_plot)}*")
    return "\n".join(sensitivity_lines), "\n".join(noise_lines), error_rate


def errors_at(run: sensitivity.Run) -> str:
    undecided = f" and {run.undecided} undecided" if run.undecided else ""
    return f"{run.errors} errors{undecided} at {run.amplitude_mv} mVpp"


def noiseless_section(table: Path) -> str:
    """The runs just outside each noiseless edge."""
    commit, runs = sensitivity.read_table(table)
    cases = [(mode, corner) for mode in WINDOW_MODES for corner in WINDOW_CORNERS]
    windows = sensitivity.windows(runs, cases)
    lines = [f"Each run of `make sensitivity` on commit {commit} trims in noise as in sign-off and then runs its "
             f"symbols without noise. Every run, failures included, is in tables/sensitivity.csv.", "",
             "| Mode | Corner | One step below the lowest | One step above the highest | Runs |",
             "|---|---|---|---|---|"]
    for mode, corner in cases:
        mine = [run for run in runs if (run.mode, run.corner) == (mode, corner)]
        lower = {run.amplitude_mv: run for run in mine if run.edge == "lower"}
        upper = {run.amplitude_mv: run for run in mine if run.edge == "upper"}
        window = windows[mode, corner]
        below = errors_at(lower[window.lowest_mv - sensitivity.STEP_MV])
        above = ("no run, the search's cap passed" if window.above
                 else errors_at(upper[window.highest_mv + sensitivity.UPPER_STEP_MV]))
        lines.append(f"| {mode} | {corner} | {below} | {above} | {len(mine)} |")
    lines += ["", "These runs have no noise in their symbols and no mismatch, so a part needs more than their lowest "
                  "amplitude, by the noise and offset margins that the model takes."]
    return "\n".join(lines)


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "bakdet")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--sensitivity", type=Path, default=ROOT / "tables" / "sensitivity.csv")
    arguments = parser.parse_args()
    run = arguments.run

    # the run and its rows
    commit = datasheet.run_commit(run)
    root = run.resolve().parents[2]
    rows = datasheet.read_rows(root)
    datasheet.read_values(run / "spec" / "values.csv", rows)
    report = json.loads((run / "report.json").read_text())
    statuses = datasheet.row_statuses(report)
    pending = datasheet.read_pending(root / "signoff" / "pending")
    table, waiting = rows_table(run, rows, statuses, pending)
    model_sensitivity, noise, error_rate = model_sections(run, commit, arguments.output.parent / "error_rate.png")

    fields = {
        "generated": (f"*Generated by `make datasheet` (scripts/datasheet.py, from scripts/datasheet_template.md) "
                      f"from the sign-off run of commit {commit}. Edit the template, not this file.*"),
        "corners": corners_table(root),
        "run_sentence": (f"Every row comes from one `signoff run signoff/bakdet.toml` of commit {commit}, whose "
                         f"verdict was SIGNOFF {report['verdict']}."),
        "rows": table,
        "pending": ("These rows stand in the pending list of that commit:\n\n" + "\n".join(waiting)) if waiting else "",
        "reading": reading_table(run),
        "model_sensitivity": model_sensitivity,
        "windows": windows_section(run, commit, arguments.sensitivity),
        "noiseless": noiseless_section(arguments.sensitivity),
        "noise": noise,
        "error_rate": error_rate,
        "transient_caption": datasheet.read_caption(arguments.output.parent / "transient.png"),
        "poles_caption": datasheet.read_caption(arguments.output.parent / "poles.png"),
        "layout_caption": (f"The drawn core, plotted from build/layout/bakdet_core.gds by `make layout-plot` on "
                           f"commit {datasheet.worktree_commit(ROOT)}."),
    }
    template = string.Template((ROOT / "scripts" / "datasheet_template.md").read_text())
    arguments.output.write_text(template.substitute(fields))
    print(f"{arguments.output} from the run of commit {commit}")


if __name__ == "__main__":
    main()
