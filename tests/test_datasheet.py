import hashlib
import json
import subprocess

import pytest

from bakdet import datasheet, measure

CONFIGURATION = """include = "signoff/locked.toml"

[[spec]]
name = "pole_slow"
about = "Slow pole"
figure = "pole.slow_mhz"
min = 5.25
max = 9.75
unit = "MHz"
"""

LOCKED = """[[spec]]
name = "pole_fast"
about = "Fast pole"
figure = "pole.fast_mhz"
min = 21
max = 39
unit = "MHz"

[[spec]]
name = "offset_trimmed"
figure = "offset.trimmed_mv"
min = -10
max = 10
unit = "mV"
"""

VALUES = """row,where,value,unit,netlist
pole_fast,tt,28.2722,MHz,schematic
pole_fast,ss_cold,23.335,MHz,schematic
pole_fast,ff_hot,35.014,MHz,schematic
pole_slow,tt temp=-20,7.1845,MHz,schematic
pole_slow,tt temp=85,7.0057,MHz,schematic
pole_slow,ss_cold temp=85,5.4574,MHz,schematic
offset_trimmed,"tt, 3sigma of 30 samples",-6.0,mV,schematic
offset_trimmed,"tt, 3sigma of 30 samples",8.0,mV,schematic
offset_trimmed,"ff_hot, 3sigma of 30 samples",9.2,mV,schematic
"""


def project(tmp_path, values=VALUES):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "bakdet.toml").write_text(CONFIGURATION)
    (tmp_path / "signoff" / "locked.toml").write_text(LOCKED)
    (tmp_path / "values.csv").write_text(values)
    rows = datasheet.read_rows(tmp_path)
    datasheet.read_values(tmp_path / "values.csv", rows)
    return {row.name: row for row in rows}


def test_rows_of_the_include_come_first(tmp_path):
    assert list(project(tmp_path)) == ["pole_fast", "offset_trimmed", "pole_slow"]


@pytest.mark.parametrize("reverse", [False, True])
def test_least_typical_and_greatest_in_either_order(tmp_path, reverse):
    lines = VALUES.splitlines()
    rows = project(tmp_path, "\n".join([lines[0], *(reversed(lines[1:]) if reverse else lines[1:])]) + "\n")
    assert datasheet.summary(rows["pole_fast"]) == (23.335, 28.2722, 35.014)
    # the mean of a 3-sigma row at tt is the middle of its two ends
    assert datasheet.summary(rows["offset_trimmed"]) == (-6.0, pytest.approx(1.0), 9.2)
    # temperature ends have no value at tt's own temperature
    assert datasheet.summary(rows["pole_slow"]) == (5.4574, None, 7.1845)


@pytest.mark.parametrize("bad", ["pole_fast,tt,fast,MHz,schematic", "pole_fast,tt,28.1,kHz,schematic",
                                 "pole_mid,tt,28.1,MHz,schematic"])
def test_garbled_values_fail(tmp_path, bad):
    with pytest.raises(measure.MeasurementError):
        project(tmp_path, VALUES + bad + "\n")


def test_missing_values_fail(tmp_path):
    project(tmp_path)
    with pytest.raises(measure.MeasurementError, match="missing"):
        datasheet.read_values(tmp_path / "nothing.csv", [])


def test_pending_rows_and_wildcards(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# list\n\nbakdet:spec:logic_*   the logic is not built\nmodel    not built\n")
    pending = datasheet.read_pending(path)
    assert datasheet.row_pending(pending, "logic_route") == "the logic is not built"
    assert datasheet.row_pending(pending, "pole_fast") is None
    assert "model" in pending
    path.write_text("bakdet:spec:pole_fast\n")
    with pytest.raises(measure.MeasurementError, match="without a reason"):
        datasheet.read_pending(path)


def test_statuses_of_rows_and_stretch_rows():
    report = {"checks": {"spec": {"items": [{"name": "pole_fast", "status": "pass"},
                                            {"name": "release_fast_three_symbols", "status": "fail"}],
                                  "notes": ["stretch row fast_300mv, missed on the schematic: 2 errors (at most 0)",
                                            "stretch row slow_300mv, met on the schematic: 0 errors"]}}}
    assert datasheet.row_statuses(report) == {"pole_fast": "pass", "release_fast_three_symbols": "fail",
                                              "fast_300mv": "fail", "slow_300mv": "pass"}


def bench_run(run, bench, folder, core_line, log=None):
    path = run / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(f"* The cells of bench {bench}\n{core_line}\n.subckt bakdet_core a b\n.ends\n"
                                      "* bakdet_trim\n.subckt bakdet_trim a b\n.ends\n")
    if log is not None:
        (path / "command.log").write_text(log)


def test_netlist_of_each_bench(tmp_path):
    bench_run(tmp_path, "pole", "tt", "* bakdet_core, extracted by Magic")
    bench_run(tmp_path, "pole", "ff_hot", "* bakdet_core, extracted by Magic")
    bench_run(tmp_path, "sleep", "tt", "* bakdet_core")
    assert datasheet.netlist_of(tmp_path, "pole") == "extracted"
    assert datasheet.netlist_of(tmp_path, "sleep") == "schematic"
    bench_run(tmp_path, "sleep", "ff_hot", "* bakdet_core, extracted by Magic")
    with pytest.raises(measure.MeasurementError, match="mix"):
        datasheet.netlist_of(tmp_path, "sleep")
    with pytest.raises(measure.MeasurementError, match="left its cells"):
        datasheet.netlist_of(tmp_path, "release")


def test_bench_figures_must_all_be_there(tmp_path):
    bench_run(tmp_path, "loop", "tt", "* bakdet_core", "dc_gain_db = 56.160\ncrossing_mhz = 153.1615\n")
    assert datasheet.bench_figures(tmp_path, "loop", "tt", ["crossing_mhz"]) == {"crossing_mhz": 153.1615}
    with pytest.raises(measure.MeasurementError, match="phase_margin_deg"):
        datasheet.bench_figures(tmp_path, "loop", "tt", ["phase_margin_deg"])
    with pytest.raises(measure.MeasurementError, match="missing"):
        datasheet.bench_figures(tmp_path, "loop", "ss_cold", ["crossing_mhz"])


def clone_with_run(tmp_path, text="* deck\n"):
    root = tmp_path / "clone"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "core.spice").write_text(text)
    for command in (["init", "-q"], ["add", "."], ["-c", "user.name=bench", "-c", "user.email=bench@localhost",
                                                   "commit", "-qm", "core"]):
        subprocess.run(["git", "-C", str(root), *command], check=True)
    run = root / "build" / "signoff" / "bakdet"
    run.mkdir(parents=True)
    inputs = {"benches/../spice/core.spice": hashlib.sha256(text.encode()).hexdigest(),
              "build/layout/bakdet_core.gds": "0" * 64}
    (run / "report.json").write_text(json.dumps({"inputs": inputs}))
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    return root, run, head.stdout.strip()


def test_run_commit_is_the_clone_head_when_its_inputs_match(tmp_path):
    _, run, head = clone_with_run(tmp_path)
    assert datasheet.run_commit(run) == head


def test_a_run_of_other_files_fails(tmp_path):
    root, run, _ = clone_with_run(tmp_path)
    (root / "spice" / "core.spice").write_text("* changed\n")
    subprocess.run(["git", "-C", str(root), "-c", "user.name=bench", "-c", "user.email=bench@localhost",
                    "commit", "-qam", "change"], check=True)
    with pytest.raises(measure.MeasurementError, match="differs"):
        datasheet.run_commit(run)


def test_a_run_without_a_report_fails(tmp_path):
    _, run, _ = clone_with_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(measure.MeasurementError, match="missing"):
        datasheet.run_commit(run)


def test_a_plot_carries_its_caption(tmp_path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(3, 2))
    axis.plot([0, 1], [1, 0])
    datasheet.save_plot(figure, tmp_path / "plot.png", "Made by the run of commit abc1234")
    assert datasheet.read_caption(tmp_path / "plot.png") == "Made by the run of commit abc1234"
    figure.savefig(tmp_path / "bare.png")
    with pytest.raises(measure.MeasurementError, match="no caption"):
        datasheet.read_caption(tmp_path / "bare.png")
    with pytest.raises(measure.MeasurementError, match="over"):
        datasheet.save_plot(figure, tmp_path / "big.png", "big", limit_bytes=100)


def script(name):
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "scripts" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeModel:
    """Error rate falling from 0.5 by a Gaussian tail above a knee that the figures give."""

    def __init__(self, knee, scale=1.0):
        self.knee, self.scale = knee, scale

    @classmethod
    def from_figures(cls, figures):
        return cls(figures["knee_v"], figures.get("scale", 1.0))

    def error_rate(self, amplitude_pp, pulses, pole):
        import math

        return self.scale * 0.5 * math.erfc(max(amplitude_pp - self.knee, 0) * pulses / 0.02)


def test_error_rate_plot_carries_the_run(tmp_path):
    plot = script("plot_error_rate")
    figures = {corner: {"knee_v": 0.2} for corner in plot.CORNERS}
    caption = plot.plot(figures, FakeModel, "abc1234", tmp_path / "rate.png")
    assert "commit abc1234" in caption and "estimate" in caption
    assert datasheet.read_caption(tmp_path / "rate.png") == caption


def test_an_error_rate_outside_0_to_1_fails(tmp_path):
    plot = script("plot_error_rate")
    figures = {corner: {"knee_v": 0.2, "scale": 3.0} for corner in plot.CORNERS}
    with pytest.raises(measure.MeasurementError, match="leaves 0 to 1"):
        plot.plot(figures, FakeModel, "abc1234", tmp_path / "rate.png")


def test_model_figures_wait_only_while_the_model_is_pending(tmp_path):
    plot = script("plot_error_rate")
    run = tmp_path / "build" / "signoff" / "bakdet"
    run.mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("model    the model is not built yet\n")
    assert plot.model_figures(run) is None
    (tmp_path / "signoff" / "pending").write_text("logic    the logic is not built yet\n")
    with pytest.raises(measure.MeasurementError, match="not pending"):
        plot.model_figures(run)
    # a run that holds the model bench is read, pending or not, and must be whole
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    (run / "spec" / "model" / "tt" / "command.log").write_text("fast_noise_uv = 3633\n")
    with pytest.raises(measure.MeasurementError, match="missing"):
        plot.model_figures(run)


def test_pole_points_by_corner_and_temperature(tmp_path):
    plot = script("plot_poles")
    row = datasheet.Row("pole_fast_temperature_ends", "", "pole.fast_mhz", "MHz",
                        values=[("ss_cold temp=85", 22.3), ("tt", 28.3), ("ff_hot temp=-20", 36.6)])
    assert plot.points(row) == {("ss_cold", 85.0): 22.3, ("tt", 27): 28.3, ("ff_hot", -20.0): 36.6}
    row.values.append(("ss_hot", 1.0))
    with pytest.raises(measure.MeasurementError, match="corner"):
        plot.points(row)


MODEL_LOG = """Noise figures are estimates from .noise at the released operating point; ngspice has no periodic noise analysis.
slow_1e6_mvpp not reached: the rate stays above 1e-06 up to 2 V
fast_1e3_high_mvpp not reached: the rate holds up to 2000 mVpp, the highest amplitude the model takes
fast mode reaches 1e-6 from 334.7 to 352.2 mVpp, a window that ends below 400 mVpp
fast_1e3_mvpp = 301.2
fast_1e6_mvpp = 334.7
fast_1e6_high_mvpp = 352.2
fast_400mv_rate = 4.04548e-05
slow_1e3_mvpp = 288.4
slow_1e3_high_mvpp = 461.9
slow_400mv_rate = 3.2e-07
fast_noise_uv = 3633
slow_noise_uv = 2858
"""


def test_model_sections_show_a_rate_not_reached(tmp_path):
    sheet = script("datasheet")
    for corner in sheet.CORNERS:
        bench_run(tmp_path, "model", corner, "* bakdet_core, extracted by Magic", MODEL_LOG)
    plot = script("plot_error_rate")
    plot.plot({corner: {"knee_v": 0.2} for corner in plot.CORNERS}, FakeModel, "abc1234", tmp_path / "rate.png")
    sensitivity, noise, curves = sheet.model_sections(tmp_path, "abc1234", tmp_path / "rate.png")
    assert "| fast | 4 | amplitude at 1e-6 or less | 335 to 352 mVpp | 335 to 352 mVpp | 335 to 352 mVpp |" in sensitivity
    assert "| fast | 4 | amplitude at 1e-3 or less | 301 mVpp and above | 301 mVpp and above |" in sensitivity
    assert "| slow | 16 | amplitude at 1e-3 or less | 288 to 462 mVpp |" in sensitivity
    assert "| slow | 16 | amplitude at 1e-6 or less | not reached | not reached | not reached |" in sensitivity
    assert "| fast | 4 | error rate at 400 mVpp | 4.0e-05 | 4.0e-05 | 4.0e-05 |" in sensitivity
    assert "| slow | 16 | error rate at 400 mVpp | 3.2e-07 |" in sensitivity
    assert "| Fast mode | 3.63 mV | 3.63 mV | 3.63 mV |" in noise and "estimate" in noise
    assert "commit abc1234" in curves


@pytest.mark.parametrize("old, new, missing", [("slow_1e6_mvpp not reached", "note", "slow_1e6_mvpp"),
                                               ("fast_1e3_high_mvpp not reached", "note", "fast_1e3_high_mvpp"),
                                               ("slow_1e3_high_mvpp =", "slow_high =", "slow_1e3_high_mvpp"),
                                               ("fast_400mv_rate = 4.04548e-05", "", "fast_400mv_rate")])
def test_model_sections_fail_on_a_figure_missing_without_reason(tmp_path, old, new, missing):
    sheet = script("datasheet")
    for corner in sheet.CORNERS:
        bench_run(tmp_path, "model", corner, "* bakdet_core", MODEL_LOG.replace(old, new))
    with pytest.raises(measure.MeasurementError, match=f"no {missing}"):
        sheet.model_sections(tmp_path, "abc1234", tmp_path / "rate.png")


def test_a_row_without_values_must_be_pending(tmp_path):
    sheet = script("datasheet")
    bench_run(tmp_path, "pole", "tt", "* bakdet_core, extracted by Magic")
    rows = [datasheet.Row("pole_fast", "Fast pole", "pole.fast_mhz", "MHz", 21, 39, values=[("tt", 28.3)]),
            datasheet.Row("model_agreement", "Model", "model.burst_error_pct", "%", None, 15)]
    statuses = {"pole_fast": "pass", "model_agreement": "fail"}
    with pytest.raises(measure.MeasurementError, match="not pending"):
        sheet.rows_table(tmp_path, rows, statuses, {})
    table, waiting = sheet.rows_table(tmp_path, rows, statuses, {"bakdet:spec:model_agreement": "not built"})
    assert "| `pole_fast`: Fast pole | 28.3 | 28.3 | 28.3 | MHz | 21 to 39 | met | extracted core, `pole` |" in table
    assert "| at most 15 | missing | model, not run |" in table
    assert waiting == ["- model_agreement: not built"]


WINDOW_LOG = """Noise figures are estimates from .noise at the released operating point; ngspice has no periodic noise analysis.
slow_1e6_mvpp not reached: no amplitude up to 2.0 Vpp reaches 1e-06 with 16 pulses at the slow pole
fast_dump_1e6_high_mvpp not reached: the rate holds up to 2000 mVpp, the highest amplitude the model takes
slow_dump_1e6_high_mvpp not reached: the rate holds up to 2000 mVpp, the highest amplitude the model takes
fast_1e6_mvpp = 323.442
fast_1e6_high_mvpp = 429.622
fast_400mv_rate = 1.09526e-07
fast_dump_1e6_mvpp = 284.063
slow_dump_1e6_mvpp = 283.297
"""


def window_table(path, skip=()):
    """Both edges of every mode at both corners: errors below 260 mVpp (250 in dump mode) and above 1000 mVpp
    in fast and slow mode, none up to the cap in dump mode."""
    from bakdet import sensitivity

    log = "errors = {}\nundecided = {}\nlowest_one_mv = 1.0\nhighest_zero_mv = -20.0\n"
    runs = []
    for mode in ("fast", "slow", "fast_dump", "slow_dump"):
        for corner in ("ss_cold", "ff_hot"):
            if (mode, corner) in skip:
                continue
            lowest = 250 if mode.endswith("dump") else 260
            for amplitude in (lowest - 10, lowest, lowest + 20):
                counts = (0, 0) if amplitude >= lowest else (2, 2)
                runs.append(sensitivity.run_from_log(mode, corner, amplitude, log.format(*counts)))
            upper = [(2000, 0)] if mode.endswith("dump") else [(2000, 9), (400, 0), (1200, 15), (800, 0), (1000, 0)]
            for amplitude, errors in upper:
                runs.append(sensitivity.run_from_log(mode, corner, amplitude, log.format(errors, 0), "upper"))
    sensitivity.write_table(path, "def5678", runs)
    return path


def test_windows_of_each_mode_name_their_sources(tmp_path):
    sheet = script("datasheet")
    for corner in sheet.CORNERS:
        bench_run(tmp_path, "model", corner, "* bakdet_core, extracted by Magic", WINDOW_LOG)
    section = sheet.windows_section(tmp_path, "abc1234", window_table(tmp_path / "sensitivity.csv"))
    assert "commit abc1234" in section and "commit def5678" in section
    assert ("| fast | ss_cold | error rate 1e-6 or less | 323 mVpp | 430 mVpp | model, `model` bench |"
            in section.splitlines())
    assert ("| fast | ss_cold | no error, noiseless | 260 mVpp | 1000 mVpp | extracted core, `fast_ber` |"
            in section.splitlines())
    assert "| slow | ff_hot | error rate 1e-6 or less | not reached | not reached | model, `model` bench |" in section
    assert ("| fast_dump | ff_hot | error rate 1e-6 or less | 284 mVpp | not reached up to 2000 mVpp | model, "
            "`model` bench |") in section
    assert ("| slow_dump | ss_cold | no error, noiseless | 250 mVpp | not reached up to 2000 mVpp | extracted core, "
            "`slow_dump_ber` |") in section
    assert len([line for line in section.splitlines() if line.startswith(("| fast", "| slow"))]) == 16

    noiseless = sheet.noiseless_section(tmp_path / "sensitivity.csv")
    assert "| fast | ss_cold | 2 errors and 2 undecided at 250 mVpp | 15 errors at 1200 mVpp | 8 |" in noiseless
    assert ("| slow_dump | ff_hot | 2 errors and 2 undecided at 240 mVpp | no run, the search's cap passed | 4 |"
            in noiseless)


@pytest.mark.parametrize("old, new, message", [("fast_dump_1e6_mvpp = 284.063", "", "no fast_dump_1e6_mvpp"),
                                               ("slow_dump_1e6_high_mvpp not reached", "note", "no slow_dump_1e6_high"),
                                               ("fast_1e6_high_mvpp =", "fast_high =", "no fast_1e6_high_mvpp")])
def test_windows_fail_on_a_model_figure_missing_without_reason(tmp_path, old, new, message):
    sheet = script("datasheet")
    for corner in sheet.CORNERS:
        bench_run(tmp_path, "model", corner, "* bakdet_core", WINDOW_LOG.replace(old, new))
    with pytest.raises(measure.MeasurementError, match=message):
        sheet.windows_section(tmp_path, "abc1234", window_table(tmp_path / "sensitivity.csv"))


def test_windows_fail_on_a_corner_or_mode_missing(tmp_path):
    sheet = script("datasheet")
    bench_run(tmp_path, "model", "ss_cold", "* bakdet_core", WINDOW_LOG)
    with pytest.raises(measure.MeasurementError, match="ff_hot/command.log is missing"):
        sheet.windows_section(tmp_path, "abc1234", window_table(tmp_path / "sensitivity.csv"))
    bench_run(tmp_path, "model", "ff_hot", "* bakdet_core", WINDOW_LOG)
    table = window_table(tmp_path / "partial.csv", skip=[("slow_dump", "ff_hot")])
    with pytest.raises(measure.MeasurementError, match="slow_dump mode at ff_hot has no lower edge"):
        sheet.windows_section(tmp_path, "abc1234", table)
    with pytest.raises(measure.MeasurementError, match="slow_dump mode at ff_hot has no lower edge"):
        sheet.noiseless_section(table)


def test_windows_while_the_model_is_pending(tmp_path):
    sheet = script("datasheet")
    run = tmp_path / "build" / "signoff" / "bakdet"
    run.mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("model    the model is not built yet\n")
    section = sheet.windows_section(run, "abc1234", window_table(tmp_path / "sensitivity.csv"))
    assert ("| fast | ff_hot | error rate 1e-6 or less | missing, the model is pending | missing, the model is "
            "pending | model, `model` bench |") in section
    (tmp_path / "signoff" / "pending").write_text("logic    the logic is not built yet\n")
    with pytest.raises(measure.MeasurementError, match="not pending"):
        sheet.windows_section(run, "abc1234", window_table(tmp_path / "sensitivity.csv"))
