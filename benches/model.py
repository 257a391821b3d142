#!/usr/bin/env python3
"""Model of errors and noise fitted from block runs at the corner, and checked against the transistors on a 4-pulse burst."""

import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import noise as noise_bench
from bakdet import measure, stimulus
from bakdet.detector import SIGNALS, Conditions, Detector, Session, SimulationError, failures, print_figures, read_waves
from bakdet.model import HIGHEST_AMPLITUDE, Model, ModelError, two_pole
from pole import PERIODS, deck, ngspice

TONE_FREQUENCY = 4e9
BURST_AMPLITUDE = 0.4

# The tone carries the mean square of the burst's symbol of ones (1.34e-3 V², 51.7 mV peak), so the
# low-pass output settles about where the burst peaks. A tone as large as the pulses' crest settles it
# near 0.9 V, where the low-pass stage compresses, and at the squarer node the burst reads the small
# tone's conversion, not the crest's.
TONE_PEAK = math.sqrt(2 * stimulus.mean_square(BURST_AMPLITUDE, stimulus.FAST))

# symbols of the fast mode, from the start of the detector's stream
TONE_ON, TONE_OFF = 3.5, 6.0
BURST_BITS = [0, 0, 0, 0, 1, 0, 0, 0]
STOP_SYMBOLS = 8
TONE_RAMP = 0.5e-9
TONE_GRID = 40e-12

# The tone is read just before the clock edge that ends it, clear of the falling edge's kick.
TONE_WINDOW = (2.5e-9, 0.3e-9)

SQUARER_MODEL = "sky130_fd_pr__nfet_01v8"
SENSITIVITY = {mode.label: (mode.pulses_per_symbol, mode.name, mode.dump)
               for mode in (stimulus.FAST, stimulus.SLOW, stimulus.FAST_DUMP, stimulus.SLOW_DUMP)}
RATE_EXPONENTS = (3, 6)

# The dump's timing is read on six deciding edges of a quiet run in fast dump mode, leaving out the first two,
# which come while the detector settles from the release.
# The dump switches conduct while the core's dump_gate is low.
DUMP_SIGNALS = [*SIGNALS, "v(xdut.xcore.dump_gate)", "v(clk)"]
DUMP_EDGES = 6

# amplitude of the binding rows
ROW_AMPLITUDE = 0.4


def tone_sources(start: float, stop: float, peak: float, positive: str, negative: str) -> str:
    """A tone of the given differential peak between start and stop, with edges of TONE_RAMP, on two
    behavioural sources of half the voltage each. The gate holds breakpoints every TONE_GRID while the
    tone is on, so that ngspice does not step over its cycles."""
    if stop - start < 2 * TONE_RAMP:
        raise ValueError("the tone is shorter than its edges")
    times = [0.0, start, start + TONE_RAMP]
    times += list(np.arange(start + TONE_RAMP + TONE_GRID, stop - TONE_RAMP, TONE_GRID))
    times += [stop - TONE_RAMP, stop]
    values = [0, 0] + [1] * (len(times) - 3) + [0]
    gate = " ".join(f"{t:.10e} {v}" for t, v in zip(times, values))
    wave = f"sin({2 * math.pi * TONE_FREQUENCY:.10e}*(time-{start:.10e}))"
    return "\n".join([
        f"Vrf_gate rf_gate 0 pwl({gate})",
        f"Brfp {positive} 0 V = {peak / 2:.8e}*v(rf_gate)*{wave}",
        f"Brfn {negative} 0 V = {-peak / 2:.8e}*v(rf_gate)*{wave}",
    ]) + "\n"


def tone_wave(time, start: float, stop: float, peak: float) -> np.ndarray:
    """The differential voltage of tone_sources."""
    time = np.asarray(time, float)
    gate = np.interp(time, [start, start + TONE_RAMP, stop - TONE_RAMP, stop], [0, 1, 1, 0], left=0, right=0)
    return peak * gate * np.sin(2 * math.pi * TONE_FREQUENCY * (time - start))


def difference(time, value, quiet_time, quiet_value) -> np.ndarray:
    """A waveform less the quiet run's, taken at the first one's time points."""
    time, quiet_time = np.asarray(time, float), np.asarray(quiet_time, float)
    if time.size < 2 or quiet_time.size < 2:
        raise measure.MeasurementError("a waveform needs at least two points")
    if quiet_time[0] > time[0] or quiet_time[-1] < time[-1]:
        raise measure.MeasurementError("the quiet run does not cover the waveform")
    return np.asarray(value, float) - np.interp(time, quiet_time, quiet_value)


def peak_above_quiet(time, value, quiet_time, quiet_value, start: float, stop: float) -> float:
    """The highest excursion of a waveform above the quiet run's between start and stop; the peak must lie
    inside the window, or the window has cut the response."""
    time = np.asarray(time, float)
    if time[0] > start or time[-1] < stop:
        raise measure.MeasurementError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    excess = difference(time, value, quiet_time, quiet_value)
    inside = (time >= start) & (time <= stop)
    k = int(np.argmax(np.where(inside, excess, -np.inf)))
    if excess[k] <= 0:
        raise measure.MeasurementError("the waveform never rises above the quiet run")
    if time[k] - start < 1e-12 or stop - time[k] < 1e-12:
        raise measure.MeasurementError(f"the peak sits at the edge of the window, at {time[k]:.4g} s")
    return float(excess[k])


def tone_conversion(time, value, quiet_time, quiet_value, model_time, model_response, window) -> float:
    """Volts at the low-pass output per V² of mean square: the tone's rise above the quiet run, averaged
    over the window, against the model's response to the tone at unit conversion over the same window,
    which holds the settling the window has not waited out."""
    measured = measure.window_mean(time, difference(time, value, quiet_time, quiet_value), *window)
    modelled = measure.window_mean(model_time, model_response, *window)
    if modelled <= 0:
        raise measure.MeasurementError("the model gives no response to the tone in the window")
    if measured <= 0:
        raise measure.MeasurementError(f"the tone lowers the low-pass output ({1e3 * measured:.3g} mV)")
    return measured / modelled


def agreement(model_peak: float, transistor_peak: float) -> float:
    """Absolute difference of the model's peak from the transistors', in percent of the transistors'."""
    if not (math.isfinite(model_peak) and math.isfinite(transistor_peak)) or transistor_peak <= 0:
        raise measure.MeasurementError(f"peaks of {model_peak:.4g} and {transistor_peak:.4g} V can't be compared")
    return 100 * abs(model_peak - transistor_peak) / transistor_peak


def gate_nodes(netlist: str) -> tuple:
    """Node paths of one squarer gate and one replica gate under the detector instance, read from the
    netlist: the gates of the squarer model's devices whose drain or source is sq, and of those on rp.
    The extracted core holds them flat, the schematic in its squarer subcircuit."""
    cells, cell, body = {}, None, []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell, body = words[1].lower(), []
        elif words[0].lower() == ".ends" and cell:
            cells[cell], cell = body, None
        elif cell:
            body.append([word.lower() for word in words])

    def gates(lines, drain):
        found = set()
        for words in lines:
            if words[0].startswith("x") and len(words) > 5 and words[5] == SQUARER_MODEL:
                channel = {words[1], words[3]}
                if drain in channel and not channel & {"sq", "rp"} - {drain} and words[2] not in ("vss", "vdd", drain):
                    found.add(words[2])
        return sorted(found)

    if "bakdet_core" not in cells:
        raise measure.MeasurementError("the netlist holds no bakdet_core")
    prefix, lines = "xdut.xcore.", cells["bakdet_core"]
    if not gates(lines, "sq") and "bakdet_squarer" in cells:
        instances = [words[0] for words in lines if words[-1] == "bakdet_squarer"]
        if len(instances) != 1:
            raise measure.MeasurementError(f"bakdet_core holds {len(instances)} squarers, not one")
        prefix, lines = f"{prefix}{instances[0]}.", cells["bakdet_squarer"]
    squarer, replica = gates(lines, "sq"), gates(lines, "rp")
    if len(squarer) != 2 or len(replica) != 2:
        raise measure.MeasurementError(f"found squarer gates {squarer} and replica gates {replica}, not two of each")
    return prefix + squarer[0], prefix + replica[0]


def input_drive(text: str) -> str:
    """The pole bench's deck with its two 50 Ohm input terminations returned to one source, off until
    an AC run turns it on, which moves the squarer's gates and leaves the replica's quiet."""
    terminations = {"Rinp inp 0 50": "Rinp inp rf 50", "Rinn inn 0 50": "Rinn inn rf 50"}
    lines = text.splitlines()
    for old, new in terminations.items():
        if lines.count(old) != 1:
            raise measure.MeasurementError(f"the pole deck holds '{old}' {lines.count(old)} times, not once")
        lines[lines.index(old)] = new
    lines.insert(lines.index("Rinp inp rf 50"), "Vrf rf 0 0")
    return "\n".join(lines) + "\n"


def poles(conditions: Conditions, mode: str, gates=None) -> tuple:
    """The low-pass pole as the pole bench reads it, AC from vref, and where the gates are given the
    squarer node's pole, v(sq, rp) against the difference of the replica's and the squarer's own gates,
    AC from the inputs. From vref the gates' common mode is about 20 times their difference, and a
    mismatch of the two sides' parasitics leaks it into v(sq, rp)."""
    probes = ["alter vref acmag=1", "ac dec 40 100k 2g",
              "let lp_ratio = mag((v(xdut.lpp)-v(xdut.lpn))/(v(xdut.xcore.sq)-v(xdut.xcore.rp)))",
              f"wrdata {mode}_model_lp.dat lp_ratio"]
    if gates:
        squarer_gate, replica_gate = gates
        probes += ["alter vref acmag=0", "alter vrf acmag=1", "ac dec 40 1meg 5g",
                   f"let sq_ratio = mag((v(xdut.xcore.sq)-v(xdut.xcore.rp))/(v({replica_gate})-v({squarer_gate})))",
                   f"wrdata {mode}_model_sq.dat sq_ratio"]

    # released operating point, as the pole bench sets it
    ngspice(conditions, f"{mode}_model_release", input_drive(deck(conditions, mode, "release")))
    state = (conditions.folder / f"{mode}_state.inc").read_text()
    (conditions.folder / f"{mode}_nodeset.inc").write_text(state.replace(".ic ", ".nodeset "))
    ngspice(conditions, f"{mode}_model_ac", input_drive(deck(conditions, mode, "ac", probes)))
    operating = measure.read_table(conditions.folder / f"{mode}_op.dat", 3, rows=1)
    if operating[0, 1] > 0.1 * operating[0, 2]:
        raise measure.MeasurementError(f"{mode} mode: the equalizers are on at the operating point")

    response = measure.read_table(conditions.folder / f"{mode}_model_lp.dat", 2)
    low_pass = measure.pole_frequency(response[:, 0], response[:, 1])
    if not gates:
        return low_pass, None
    response = measure.read_table(conditions.folder / f"{mode}_model_sq.dat", 2)
    return low_pass, measure.pole_frequency(response[:, 0], response[:, 1])


def run_sources(detector: Detector, name: str, sources: str, code: int, stop: float, half_step: bool) -> dict:
    """One transient of the whole detector at the corner with the given RF sources."""
    conditions = detector.conditions
    stimulus_file = conditions.folder / f"{name}.rf"
    stimulus_file.write_text(sources)
    data_file = conditions.folder / f"{name}.dat"
    data_file.unlink(missing_ok=True)
    deck_file = conditions.folder / f"{name}.sp"
    deck_file.write_text(detector.deck(f"bakdet {detector.mode.name} mode, {name}", conditions.supply,
                                       conditions.temperature, code, stimulus_file.name, stop, data_file.name,
                                       half_step))
    log_file = conditions.folder / f"{name}.log"
    with log_file.open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=conditions.folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    detector.runs += 1
    failed = failures(log_file.read_text(errors="replace"))
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck_file} ({result.returncode}): {' | '.join(failed[:3])}")
    return read_waves(data_file)


def dump_figures(conditions: Conditions, code: int, half_step: bool) -> dict:
    """The latest start and the latest end of the dump after a deciding edge, in a quiet transient of the
    whole detector in fast dump mode at the given code."""
    detector = Detector(conditions, stimulus.FAST_DUMP)
    period = detector.mode.period
    stop = detector.start + (DUMP_EDGES + 0.5) * period
    waves = detector.run("dump", conditions.supply, conditions.temperature, code, stop, half_step=half_step,
                         signals=DUMP_SIGNALS)
    kept = waves["time"] >= detector.start + period / 2
    switches_on = conditions.supply - waves["v(xdut.xcore.dump_gate)"][kept]
    timing = measure.dump_timing(waves["time"][kept], waves["v(clk)"][kept], switches_on, conditions.supply)
    if timing.edges != DUMP_EDGES:
        raise measure.MeasurementError(f"the dump run holds {timing.edges} deciding edges, not {DUMP_EDGES}")
    return {"dump_start_ns": 1e9 * timing.latest_start, "dump_end_ns": 1e9 * timing.latest_end}


def sensitivity_figures(model: Model) -> tuple:
    """Both edges in mVpp of the window of amplitude over which each mode reaches each rate, and each mode's
    rate at the rows' amplitude. A line says where a window is closed or still holds at the model's highest
    amplitude, whose figures are then left out, and where one ends below the rows' amplitude."""
    figures, lines = {}, []
    for mode, (pulses, pole, dump) in SENSITIVITY.items():
        for exponent in RATE_EXPONENTS:
            name = f"{mode}_1e{exponent}"
            try:
                window = model.window(10.0**-exponent, pulses, pole, dump)
            except ModelError as error:
                lines.append(f"{name}_mvpp not reached: {error}")
                continue
            figures[f"{name}_mvpp"] = 1e3 * window.low
            if window.high is None:
                lines.append(f"{name}_high_mvpp not reached: the rate holds up to {1e3 * HIGHEST_AMPLITUDE:.0f} mVpp, "
                             f"the highest amplitude the model takes")
                continue
            figures[f"{name}_high_mvpp"] = 1e3 * window.high
            if window.high < ROW_AMPLITUDE:
                lines.append(f"{mode} mode reaches 1e-{exponent} from {1e3 * window.low:.1f} to "
                             f"{1e3 * window.high:.1f} mVpp, a window that ends below {1e3 * ROW_AMPLITUDE:.0f} mVpp")
        figures[f"{mode}_{1e3 * ROW_AMPLITUDE:.0f}mv_rate"] = model.error_rate(ROW_AMPLITUDE, pulses, pole, dump)
    return figures, lines


def main() -> None:
    conditions = Conditions.from_environment()
    fast = Detector(conditions, stimulus.FAST)
    period = fast.mode.period
    steps = fast.mode.threshold_steps
    figures = {}

    # A threshold may hold half a step above its whole steps. The quiet run at the threshold takes the
    # whole steps alone, which is all that the step size needs.
    whole_steps = math.floor(steps)
    if whole_steps < 1:
        raise measure.MeasurementError(f"a threshold of {steps} steps has no whole step to read the step size")

    # trim at 1.8 V and 27 C with noise at the comparator, held at the corner
    trim = fast.trim(noise_bench.trim_spectrum(conditions, "fast"))
    threshold_code = trim.code + whole_steps
    if threshold_code > 127:
        raise measure.MeasurementError(f"trim code {trim.code} leaves no room for {whole_steps} threshold steps")

    # poles from AC runs at the released operating point
    gates = gate_nodes(conditions.netlist.read_text())
    low_pass, squarer = poles(conditions, "fast", gates)
    figures["fast_pole_mhz"], figures["squarer_pole_mhz"] = 1e-6 * low_pass, 1e-6 * squarer
    figures["slow_pole_mhz"] = 1e-6 * poles(conditions, "slow")[0]

    # noise, an estimate from .noise
    for mode in PERIODS:
        figures[f"{mode}_noise_uv"] = 1e6 * noise_bench.mode_noise(conditions, mode)["total"]

    # quiet runs at the trim position and whole steps above it
    stop = fast.start + STOP_SYMBOLS * period
    with Session(fast, "corner", conditions.supply, conditions.temperature, stop, trim.half_step) as session:
        quiet = session.run("quiet", trim.code)
        threshold = session.run("threshold", threshold_code)
    window = (stop - period, stop)
    levels = {name: {key: measure.window_mean(waves["time"], waves[key], *window) for key in ("lp", "gate")}
              for name, waves in (("quiet", quiet), ("threshold", threshold))}
    drop = levels["quiet"]["lp"] - levels["threshold"]["lp"]
    shift = levels["threshold"]["gate"] - levels["quiet"]["gate"]
    if drop <= 0 or shift <= 0:
        raise measure.MeasurementError(f"{whole_steps} steps move the output by {1e3 * drop:.3g} mV and the gate "
                                       f"by {1e3 * shift:.3g} mV")
    figures["offset_mv"] = 1e3 * levels["quiet"]["lp"]
    figures["step_mv"] = 1e3 * drop / whole_steps
    figures["chain_gain"] = drop / shift
    figures["threshold_steps"] = steps

    # the dump's timing at the trim code, and the dump modes' own threshold steps
    figures.update(dump_figures(conditions, trim.code, trim.half_step))
    for mode in stimulus.DUMP_MODES.values():
        figures[f"{mode.label}_threshold_steps"] = mode.threshold_steps

    # conversion from the tone, against the quiet run
    tone_start, tone_stop = fast.start + TONE_ON * period, fast.start + TONE_OFF * period
    tone = run_sources(fast, "tone", tone_sources(tone_start, tone_stop, TONE_PEAK, "rfp", "rfn"), trim.code, stop,
                       trim.half_step)
    grid = np.arange(0, stop, 2e-12)
    unit = two_pole(grid, tone_wave(grid, tone_start, tone_stop, TONE_PEAK)**2,
                    1e6 * figures["squarer_pole_mhz"], 1e6 * figures["fast_pole_mhz"])
    tone_window = (tone_stop - TONE_WINDOW[0], tone_stop - TONE_WINDOW[1])
    figures["conversion_v_per_v2"] = tone_conversion(tone["time"], tone["lp"], quiet["time"], quiet["lp"],
                                                     grid, unit, tone_window)
    figures["tone_peak_mv"] = 1e3 * TONE_PEAK

    # the 4-pulse burst, transistors against the model
    model = Model.from_figures(figures)
    burst = fast.run("burst", conditions.supply, conditions.temperature, trim.code, stop, BURST_BITS, BURST_AMPLITUDE,
                     trim.half_step)
    burst_start = fast.start + BURST_BITS.index(1) * period
    transistor_peak = peak_above_quiet(burst["time"], burst["lp"], quiet["time"], quiet["lp"], burst_start, stop)
    source = stimulus.pulse_train(grid, BURST_BITS, fast.mode, fast.start, BURST_AMPLITUDE)
    model_peak = float(np.max(model.low_pass(grid, source, "fast") - model.offset))
    figures["burst_peak_mv"] = 1e3 * transistor_peak
    figures["model_peak_mv"] = 1e3 * model_peak
    figures["burst_error_pct"] = agreement(model_peak, transistor_peak)

    # The bench runs with nominal devices, so its offset is one sample and no 3 sigma. The sensitivity
    # takes the specification's 10 mV bound on the 3-sigma trimmed offset instead.
    sensitivity, lines = sensitivity_figures(model)
    figures.update(sensitivity)

    figures["trim_code"] = trim.code
    figures["trim_half_step"] = int(trim.half_step)
    figures.update(trim.noise_figures())
    print("Noise figures are estimates from .noise at the released operating point; "
          "ngspice has no periodic noise analysis.")
    for line in lines:
        print(line)
    print_figures(figures)


if __name__ == "__main__":
    main()
