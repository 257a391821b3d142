"""The whole detector in a bench deck: writes the deck on the sign-off header and netlist, runs ngspice, reads the waveforms."""

import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, stimulus, trim_noise

ROOT = Path(__file__).resolve().parent.parent
TRIM_SUPPLY = 1.8
TRIM_TEMPERATURE = 27.0
VREF = 1.2
ALPHA = 1 / 60
CODE_BITS = 7
MIDSCALE = 64
TOP_POSITION = 2**(CODE_BITS + 1) - 1
RELEASE = 5e-9
TIMEOUT = 1800
QUIET_SOURCES = "Vrfp rfp 0 0\nVrfn rfn 0 0\n"
SIGNALS = ["v(xdut.lpp)", "v(xdut.lpn)", "v(dout)", "v(xdut.xcore.sq)", "v(xdut.xcore.rp)",
           "v(xdut.vgrep)", "v(xdut.vgsq)", "i(vdd)", "i(vref)"]
CLOCK_SIGNALS = [*SIGNALS, "v(clk_logic)"]

# trim logic, as trim_search.sv runs it
LOGIC_DESIGN = ROOT / "logic" / "trim_search.sv"
LOGIC_SOURCES = [ROOT / "logic" / "clock_gate.sv", LOGIC_DESIGN, ROOT / "logic" / "cosim" / "trim_search_cosim.sv"]
LOGIC_PROGRAM = "trim_logic"
LOGIC_SIGNALS = [*(f"v(logic_code{bit})" for bit in reversed(range(CODE_BITS))), "v(logic_half_step)", "v(logic_done)"]
NOISY_INPUT = f"v(xdut.{trim_noise.NOISY_NET})"
TRIM_SIGNALS = [*SIGNALS[:7], NOISY_INPUT, *LOGIC_SIGNALS]
SEARCH_BITS = 7
SEARCH_VOTES = 3
# dout is read this long before each rising clock edge, ahead of the clock's own 50 ps lead and ramp
DOUT_LEAD = 0.3e-9
START_EDGE = 2
# The RF input is quiet through the trim, so the step is capped at a fraction of a symbol, not of a pulse.
TRIM_STEPS_PER_SYMBOL = 16


class SimulationError(RuntimeError):
    """ngspice failed or left no waveforms."""


@dataclass
class Conditions:
    header: Path
    netlist: Path
    folder: Path
    supply: float
    temperature: float
    # the mismatch sample's seed, None for nominal devices
    seed: int = None

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if "SIGNOFF_SEED" not in os.environ:
            missing.append("SIGNOFF_SEED")
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")

        # signoff leaves the seed empty for nominal devices
        text = os.environ["SIGNOFF_SEED"].strip()
        try:
            seed = int(text) if text else None
        except ValueError:
            raise SimulationError(f"SIGNOFF_SEED is not a whole number ({text!r})") from None
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   seed)


def code_bits(code: int) -> list:
    if not 0 <= code < 2**CODE_BITS:
        raise ValueError(f"code {code} is outside 0 to {2**CODE_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


class Detector:
    """One mismatch sample of the detector at one process corner. Every deck it writes has the same
    elements in the same order, so every ngspice run draws the same mismatch from the header's seed."""

    def __init__(self, conditions: Conditions, mode: stimulus.Mode):
        self.conditions = conditions
        self.mode = mode
        self.start = 2 * mode.period
        self.runs = 0

    def symbol_edge(self, k: int) -> float:
        """The rising clock edge that decides symbol k."""
        return self.start + (k + 1) * self.mode.period

    def deck(self, title: str, supply: float, temperature: float, code: int, stimulus_file: str, stop: float,
             data_file: str, half_step: bool = False, logic: bool = False, top: Path = None,
             signals=SIGNALS) -> str:
        """A deck that runs one transient; with no data file it only loads the circuit, for a session.
        With logic, the trim logic sets the code and half_step in place of the sources, the trim's signals
        are saved, and the run ends a symbol after the logic is done. top replaces the plain top level."""
        period = self.mode.period
        slow = supply if self.mode.name == "slow" else 0.0
        bits = code_bits(code)
        if logic:
            code_lines = logic_lines(supply, period)
        else:
            code_lines = [
                "* code",
                *[f"Vcode{bit} code{bit}_source 0 {bits[bit] * supply}\nRcode{bit} code{bit}_source code{bit} 1k"
                  for bit in range(CODE_BITS)],
                f"Vhalf half_source 0 {supply if half_step else 0}",
                "Rhalf half_source half_step 1k",
            ]
        lines = [
            title,
            f".include {self.conditions.header}",
            f".include {self.conditions.netlist}",
            f".include {top or ROOT / 'spice' / 'bakdet.spice'}",
            "",
            "* supply and reference",
            f"Vdd vdd 0 {supply}",
            f"Vref vref_source 0 {VREF}",
            "Rref vref_source vref 100",
            "",
            "* clock, modes and sleep through 1 kOhm",
            f"Vclk clk_source 0 pulse(0 {supply} {period - 50e-12:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
            "Rclk clk_source clk 1k",
            f"Vslow slow_source 0 {slow}",
            "Rslow slow_source slow 1k",
            f"Vdump dump_source 0 {supply if self.mode.dump else 0}",
            "Rdump dump_source dump 1k",
            f"Vsleep sleep_source 0 pwl(0 {supply} {RELEASE - 50e-12:.4e} {supply} {RELEASE + 50e-12:.4e} 0)",
            "Rsleep sleep_source sleep 1k",
            "",
            *code_lines,
            "",
            "* RF source, 2 x 50 Ohm",
            f".include {stimulus_file}",
            "Rinp rfp inp 50",
            "Rinn rfn inn 50",
            "",
            "Xdut vdd 0 inp inn vref clk slow dump sleep code6 code5 code4 code3 code2 code1 code0 dout half_step clk_logic bakdet",
            "Cdout dout 0 20f",
            "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"option temp={temperature}",
            "save " + " ".join(TRIM_SIGNALS if logic else signals),
            *((trim_analysis(stop, data_file, period, supply) if logic else analysis(stop, data_file, signals))
              if data_file else []),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, name: str, supply: float, temperature: float, code: int, stop: float, bits=None,
            amplitude_pp: float = 0.0, half_step: bool = False, signals=SIGNALS) -> dict:
        folder = self.conditions.folder
        stimulus_file = folder / f"{name}.rf"
        if bits:
            sources = stimulus.pulse_sources(bits, self.mode, self.start + self.mode.pulse_delay, amplitude_pp, "rfp", "rfn")
        else:
            sources = QUIET_SOURCES
        stimulus_file.write_text(sources)
        data_file = folder / f"{name}.dat"
        data_file.unlink(missing_ok=True)
        deck_file = folder / f"{name}.sp"
        deck_file.write_text(self.deck(f"bakdet {self.mode.label} mode, {name}", supply, temperature, code,
                                       stimulus_file.name, stop, data_file.name, half_step, signals=signals))
        log_file = folder / f"{name}.log"
        with log_file.open("w") as log:
            result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        self.runs += 1
        failed = failures(log_file.read_text(errors="replace"))
        if result.returncode != 0 or failed:
            raise SimulationError(f"ngspice failed on {deck_file} ({result.returncode}): {' | '.join(failed[:3])}")
        return read_waves(data_file, signals)

    def settled(self, code: int, supply: float, temperature: float, symbols: int = 8,
                half_step: bool = False, session=None) -> dict:
        """Low-pass output, gate shift and squarer output at zero input, averaged over the last symbol.
        No decision is read: near the null the comparator may still be resolving when dout is read, and the
        trim logic reads its own decisions in the trim run."""
        stop = self.start + symbols * self.mode.period
        name = f"zero_{self.mode.label}_{code}{'h' if half_step else ''}_{supply:g}v_{temperature:g}c"
        if session:
            waves = session.run(name, code)
        else:
            waves = self.run(name, supply, temperature, code, stop, half_step=half_step)
        window = (stop - self.mode.period, stop)
        return {key: measure.window_mean(waves["time"], waves[key], *window)
                for key in ("lp", "gate", "squarer", "v(xdut.xcore.sq)")}

    def trim(self, spectrum: trim_noise.Spectrum) -> "Trim":
        """The trim that the trim logic finds at 1.8 V and 27 C through the comparator, in one transient, with
        seeded noise at the comparator input at every deciding edge, and every position that it probed."""
        folder = self.conditions.folder
        compile_logic(folder)
        period = self.mode.period
        stop = trim_stop(period)
        name = f"trim_{self.mode.label}"

        # noise at each deciding edge, the sample's own draw for this mode
        instants = deciding_edges(period, stop)
        powers = trim_noise.sampled_powers(spectrum, period, instants.size)
        noise = trim_noise.draw(powers, trim_noise.generator(self.conditions.seed, f"trim noise {self.mode.label}"))
        top = folder / f"{name}_top.spice"
        top.write_text(trim_noise.noisy_top((ROOT / "spice" / "bakdet.spice").read_text(), instants, noise.values))

        stimulus_file = folder / f"{name}.rf"
        stimulus_file.write_text(QUIET_SOURCES)
        data_file = folder / f"{name}.dat"
        data_file.unlink(missing_ok=True)
        deck_file = folder / f"{name}.sp"
        deck_file.write_text(self.deck(f"bakdet {self.mode.label} mode, trim search by the logic", TRIM_SUPPLY,
                                       TRIM_TEMPERATURE, MIDSCALE, stimulus_file.name, stop, data_file.name,
                                       logic=True, top=top))
        log_file = folder / f"{name}.log"
        with log_file.open("w") as log:
            result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        self.runs += 1
        failed = failures(log_file.read_text(errors="replace"))
        if result.returncode != 0 or failed:
            raise SimulationError(f"ngspice failed on {deck_file} ({result.returncode}): {' | '.join(failed[:3])}")
        waves = read_waves(data_file, TRIM_SIGNALS)
        check_noise(waves, instants, noise.values)

        # every position the logic held, with the ones among the decisions it counted there
        timing = search_timing()
        symbols = search_symbols(waves, period, TRIM_SUPPLY)
        windows = probe_windows(symbols, timing)
        sequence = []
        for position, first, last, counted in windows:
            reads = [symbols[n]["decision"] for n in range(last - counted + 1, last + 1)]
            if any(read not in (0, 1) for read in reads):
                raise measure.MeasurementError(f"dout was not decided in every read of position {position} ({reads})")
            sequence.append((position, sum(reads)))

        # the threshold that the logic applied once done, and the trim position below it
        final = symbols[max(symbols)]
        if not final["done"]:
            raise SimulationError(f"the trim logic was not done at {waves['time'][-1]:.4g} s ({final})")
        threshold = final["position"]
        position = trim_position(threshold, self.mode.code_steps)
        check_search(sequence, position, timing)

        # figures of each position over its last symbol, a position probed and then walked by its walk
        probes = {}
        for (probed, first, last, counted), (_, ones) in zip(windows, sequence):
            window = (last * period, (last + 1) * period)
            probes[probed] = {key: measure.window_mean(waves["time"], waves[key], *window)
                              for key in ("lp", "gate", "squarer", "v(xdut.xcore.sq)")}
            probes[probed].update(ones=ones, decisions=counted, decision=int(2 * ones > counted))
        return Trim(position, threshold, probes, noise)


@dataclass
class Trim:
    """The trim position (2 code + half_step) that the logic found, the threshold position that it applied,
    the figures of every position it probed, and the noise drawn for the search."""
    position: int
    threshold: int
    probes: dict
    noise: trim_noise.Draw

    @property
    def code(self) -> int:
        return self.position >> 1

    @property
    def half_step(self) -> bool:
        return bool(self.position & 1)

    @property
    def threshold_code(self) -> int:
        return self.threshold >> 1

    @property
    def threshold_half_step(self) -> bool:
        return bool(self.threshold & 1)

    @property
    def residue(self) -> float:
        """The low-pass output at the trim position at the trim condition, noiseless, over the last symbol
        that the position was held: what the trim leaves of the offset there."""
        if self.position not in self.probes:
            raise measure.MeasurementError(f"the trim position {self.position} was never probed")
        return self.probes[self.position]["lp"]

    def noise_figures(self) -> dict:
        return {"trim_noise_sigma_mv": 1e3 * self.noise.sigma, "trim_noise_frozen_mv": 1e3 * self.noise.frozen,
                "trim_noise_rms_mv": 1e3 * self.noise.rms, "trim_residue_mv": 1e3 * self.residue}


def deciding_edges(period: float, stop: float) -> np.ndarray:
    """Every rising clock edge of a run that stops at stop, where the comparator decides."""
    count = int(round(stop / period))
    if count < 2 or abs(stop / period - count) > 1e-6:
        raise ValueError(f"a run of {stop:.4g} s is not a whole number of periods of {period:.4g} s")
    return period * np.arange(1, count + 1)


def check_noise(waves: dict, instants, values, tolerance: float = 1e-6) -> None:
    """The noise source's value at each deciding edge that the run reached, read back from the comparator's
    input, must be the value drawn for it."""
    time = waves["time"]
    instants, values = np.asarray(instants, float), np.asarray(values, float)
    reached = instants <= time[-1]
    if not np.any(reached):
        raise measure.MeasurementError("the trim run reached no deciding edge")
    read = np.interp(instants[reached], time, waves[NOISY_INPUT] - waves["v(xdut.lpp)"])
    worst = float(np.max(np.abs(read - values[reached])))
    if worst > tolerance:
        raise measure.MeasurementError(f"the noise at the comparator input is {1e6 * worst:.3g} uV from its draw")


def trim_position(threshold: int, steps: int) -> int:
    """The trim position below a threshold position, which the logic sets 2 steps + 1 half steps above it."""
    if not 0 <= threshold <= TOP_POSITION:
        raise measure.MeasurementError(f"threshold position {threshold} is outside 0 to {TOP_POSITION}")
    if threshold == TOP_POSITION:
        raise measure.MeasurementError("the threshold sits at the top position, where the logic saturates it, "
                                       "so the trim position can't be read from it")
    position = threshold - 2 * steps - 1
    if position < 0:
        raise measure.MeasurementError(f"threshold position {threshold} lies less than {steps} steps and a half "
                                       f"above the bottom")
    return position


def check_search(sequence: list, position: int, timing) -> int:
    """The positions that the logic held in order, each (position, ones among its counted decisions), must be
    those of its search, and the trim position the one that the search ends on. The successive approximation
    keeps each trial from 64 whose probe half a step below it decided 1 by a majority of three. The walk starts
    at twice the code it reached, takes the null as above a position where more than half of the decisions
    were ones, moves that way until a position disagrees, it has held POSITION_LIMIT positions or the range
    ends, and on a disagreement keeps the upper of the last two if their ones add to more than one position's
    decisions. Returns the trim position."""
    if len(sequence) <= SEARCH_BITS:
        raise measure.MeasurementError(f"the logic held {len(sequence)} positions, fewer than its {SEARCH_BITS} "
                                       f"probes and a walk")

    # successive approximation
    trial, kept = MIDSCALE, 0
    for index, (probed, ones) in enumerate(sequence[:SEARCH_BITS]):
        bit = SEARCH_BITS - 1 - index
        if probed != 2 * trial - 1:
            raise measure.MeasurementError(f"probe {index + 1} sits at position {probed}, where the search "
                                           f"puts it at {2 * trial - 1}")
        if not 0 <= ones <= SEARCH_VOTES:
            raise measure.MeasurementError(f"the probe at position {probed} counts {ones} ones of {SEARCH_VOTES}")
        kept = trial if 2 * ones > SEARCH_VOTES else kept
        if bit:
            trial = kept | (1 << (bit - 1))

    # counted walk from twice the code
    walk = sequence[SEARCH_BITS:]
    expected, direction, previous, trim = 2 * kept, None, None, None
    for index, (probed, ones) in enumerate(walk):
        if trim is not None:
            raise measure.MeasurementError(f"the walk went on to position {probed} after it had ended on {trim}")
        if probed != expected:
            raise measure.MeasurementError(f"walk position {index + 1} is {probed}, where the search puts it at {expected}")
        if not 0 <= ones <= timing.walk_decisions:
            raise measure.MeasurementError(f"position {probed} counts {ones} ones of {timing.walk_decisions}")
        above = 2 * ones > timing.walk_decisions
        heading = above if index == 0 else direction
        if index > 0 and above != direction:
            upper = probed if direction else probed + 1
            trim = upper if previous + ones > timing.walk_decisions else upper - 1
        elif index == timing.walk_limit - 1 or probed == (TOP_POSITION if heading else 0):
            trim = probed
        else:
            direction, previous = heading, ones
            expected = probed + 1 if heading else probed - 1
    if trim is None:
        raise measure.MeasurementError(f"the walk held {len(walk)} positions and had not ended")
    if position not in {probed for probed, _ in walk}:
        raise measure.MeasurementError(f"trim position {position} is not one of the walk's positions")
    if position != trim:
        raise measure.MeasurementError(f"the threshold gives trim position {position}, where the search ends on {trim}")
    return trim


@dataclass(frozen=True)
class SearchTiming:
    """Symbols of the logic's search, from the parameters of trim_search.sv."""
    settle: int
    wake: int
    walk_settle: int
    walk_decisions: int
    walk_limit: int

    @property
    def walk_symbols(self) -> int:
        return self.walk_settle + self.walk_decisions

    @property
    def worst_symbols(self) -> int:
        """Symbols from the start edge to the edge that raises done, with the longest walk."""
        return SEARCH_BITS * self.settle + self.walk_limit * self.walk_symbols


LOGIC_PARAMETERS = {"settle": "SETTLE", "wake": "WAKE", "walk_settle": "POSITION_SETTLE",
                    "walk_decisions": "POSITION_DECISIONS", "walk_limit": "POSITION_LIMIT"}


def search_timing(text: str = None) -> SearchTiming:
    """The search's timing from the default of each parameter of trim_search in its RTL."""
    text = LOGIC_DESIGN.read_text() if text is None else text
    values = {}
    for field, name in LOGIC_PARAMETERS.items():
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise SimulationError(f"the trim logic states parameter {name} {len(found)} times, not once")
        values[field] = int(found[0])
    timing = SearchTiming(**values)
    if timing.settle < SEARCH_VOTES or timing.walk_decisions < 1 or timing.walk_limit < 1:
        raise SimulationError(f"the trim logic's timing {timing} leaves no votes to read")
    return timing


def trim_stop(period: float, timing: SearchTiming = None) -> float:
    """One symbol after the trim logic is done at the latest, with its longest walk. Sleep falls before the
    first edge, and a probe counts from the later of the start edge and the logic's wake edge."""
    if RELEASE >= period:
        raise ValueError("the trim deck must release sleep before the first clock edge")
    timing = timing or search_timing()
    return (max(START_EDGE, timing.wake) + timing.worst_symbols + 1) * period


def logic_lines(supply: float, period: float) -> list:
    """The trim logic in Icarus through d_cosim, between bridges, clocked by the comparator's logic clock
    gate, with its reset and start as sources and sleep from the deck's own sleep source."""
    inputs = ["logic_clk", "logic_rst_n", "logic_start", "logic_sleep", "logic_slow", "logic_dump", "logic_dout"]
    digital = [f"logic_{name}_d" for name in [*(f"code{bit}" for bit in reversed(range(CODE_BITS))), "half_step", "done"]]
    analog = [signal[2:-1] for signal in LOGIC_SIGNALS]
    start = (START_EDGE - 0.5) * period
    return [
        f"* trim logic in Icarus, started between clock edges so that it sees start on edge {START_EDGE}",
        f"Vrst_n rst_n_source 0 pwl(0 0 {period / 2:.6e} 0 {period / 2 + 100e-12:.6e} {supply})",
        f"Vstart start_source 0 pwl(0 0 {start:.6e} 0 {start + 100e-12:.6e} {supply})",
        # sleep from its source ahead of the 1 kOhm, which saves a sixth of the trim run's time
        f"Alogic_inputs [clk_logic rst_n_source start_source sleep_source slow dump dout] [{' '.join(inputs)}] "
        "logic_input",
        f"Alogic [{' '.join(inputs)}] [{' '.join(digital)}] {LOGIC_PROGRAM}",
        f"Alogic_outputs [{' '.join(digital)}] [{' '.join(analog)}] logic_output",
        "* The bridges default to 1 ns; these are a standard cell's delays and edges.",
        f".model logic_input adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay=10p fall_delay=10p",
        f".model logic_output dac_bridge out_low=0 out_high={supply} t_rise=100p t_fall=100p",
        f'.model {LOGIC_PROGRAM} d_cosim simulation="ivlng" sim_args=["{LOGIC_PROGRAM}"] delay=300p',
        *[f"Rcode{bit} logic_code{bit} code{bit} 1k" for bit in range(CODE_BITS)],
        "Rhalf logic_half_step half_step 1k",
    ]


def compile_logic(folder: Path) -> Path:
    """The trim logic compiled for d_cosim, with each mode's threshold steps from the stimulus, with and
    without dump."""
    program = folder / LOGIC_PROGRAM
    program.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", "trim_search_cosim",
                             f"-Ptrim_search_cosim.FAST_STEPS={stimulus.FAST.code_steps}",
                             f"-Ptrim_search_cosim.SLOW_STEPS={stimulus.SLOW.code_steps}",
                             f"-Ptrim_search_cosim.DUMP_FAST_STEPS={stimulus.FAST_DUMP.code_steps}",
                             f"-Ptrim_search_cosim.DUMP_SLOW_STEPS={stimulus.SLOW_DUMP.code_steps}",
                             "-o", str(program), *map(str, LOGIC_SOURCES)],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not program.exists():
        raise SimulationError(f"iverilog failed on the trim logic: {(result.stdout + result.stderr).strip()}")
    return program


def search_symbols(waves: dict, period: float, supply: float) -> dict:
    """The logic's code, half_step and done in each symbol, read in its middle, and the comparator's decision,
    read just before the edge at which the logic samples it. Near the null the comparator can take a large
    part of a symbol to resolve, so a read in the middle may find dout between levels."""
    time = waves["time"]
    count = int((time[-1] + DOUT_LEAD) / period) - 1
    if count < 1:
        raise measure.MeasurementError("the trim run holds no whole symbol")
    middles = [(n + 0.5) * period for n in range(1, count + 1)]
    lates = [(n + 1) * period - DOUT_LEAD for n in range(1, count + 1)]
    levels = {signal: measure.decisions(time, waves[signal], middles, supply) for signal in LOGIC_SIGNALS}
    dout = measure.decisions(time, waves["v(dout)"], lates, supply)
    symbols = {}
    for index, n in enumerate(range(1, count + 1)):
        bits = [levels[signal][index] for signal in LOGIC_SIGNALS]
        if None in bits:
            raise measure.MeasurementError(f"the logic's outputs sit between levels in symbol {n}")
        code = sum(bit << (CODE_BITS - 1 - k) for k, bit in enumerate(bits[:CODE_BITS]))
        symbols[n] = {"code": code, "half_step": bits[CODE_BITS], "done": bits[CODE_BITS + 1],
                      "position": 2 * code + bits[CODE_BITS], "decision": dout[index]}
    return symbols


def probe_windows(symbols: dict, timing: SearchTiming, first: int = START_EDGE) -> list:
    """Each position that the logic held from the start edge until done, in order, as (position, first symbol,
    last symbol, decisions counted): the probes of the successive approximation, then the walk's positions,
    each held for exactly its number of symbols."""
    runs = []
    for n in sorted(symbols):
        symbol = symbols[n]
        if n < first or symbol["done"]:
            continue
        if runs and runs[-1][0] == symbol["position"] and runs[-1][2] == n - 1:
            runs[-1][2] = n
        else:
            runs.append([symbol["position"], n, n])
    if len(runs) <= SEARCH_BITS:
        raise measure.MeasurementError(f"the logic held {len(runs)} positions, fewer than its {SEARCH_BITS} "
                                       f"probes and a walk")
    windows = []
    for index, (position, start, last) in enumerate(runs):
        held, counted = (timing.settle, SEARCH_VOTES) if index < SEARCH_BITS else (timing.walk_symbols,
                                                                                    timing.walk_decisions)
        if last - start + 1 != held:
            raise measure.MeasurementError(f"position {position} was held for {last - start + 1} symbols from symbol "
                                           f"{start}, not {held}")
        windows.append((position, start, last, counted))
    return windows


class Session:
    """One ngspice process in pipe mode that runs the same deck at several codes. It reads the netlist once,
    which is about half of a short run, and the circuit it keeps has one mismatch draw, as a fresh deck
    with the same elements would."""

    MARKER = "end of bakdet run"

    def __init__(self, detector: Detector, name: str, supply: float, temperature: float, stop: float,
                 half_step: bool = False):
        self.detector, self.supply, self.stop = detector, supply, stop
        self.folder = detector.conditions.folder
        stimulus_file = self.folder / f"{name}.rf"
        stimulus_file.write_text(QUIET_SOURCES)
        deck_file = self.folder / f"{name}.sp"
        deck_file.write_text(detector.deck(f"bakdet {detector.mode.label} mode, {name} session", supply, temperature,
                                           MIDSCALE, stimulus_file.name, stop, "", half_step))
        self.deck_file = deck_file
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_file.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def run(self, name: str, code: int) -> dict:
        data_file = self.folder / f"{name}.dat"
        data_file.unlink(missing_ok=True)
        self.count += 1
        marker = f"{self.MARKER} {self.count}"
        commands = [f"alter vcode{bit} dc = {level * self.supply}" for bit, level in enumerate(code_bits(code))]
        commands += [*analysis(self.stop, data_file.name), f"echo {marker}"]
        text = self.exchange(commands, marker)
        self.detector.runs += 1
        failed = failures(text)
        if failed:
            raise SimulationError(f"ngspice failed on {self.deck_file} at code {code}: {' | '.join(failed[:3])}")
        return read_waves(data_file)

    def exchange(self, commands: list, marker: str) -> str:
        """Send the commands and read ngspice's output up to the marker; a run past the time-out ends the session."""
        watchdog = threading.Timer(TIMEOUT, self.process.kill)
        watchdog.start()
        lines = []
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
            while True:
                line = self.process.stdout.readline()
                if not line:
                    raise SimulationError(f"ngspice ended before {marker!r} on {self.deck_file} "
                                          f"(exit {self.process.poll()}, time-out {TIMEOUT} s)")
                self.log.write(line)
                if line.strip() == marker:
                    return "".join(lines)
                lines.append(line)
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended early on {self.deck_file}") from None
        finally:
            watchdog.cancel()
            self.log.flush()

    def close(self) -> None:
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.log.write(self.process.stdout.read())
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def analysis(stop: float, data_file: str, signals=SIGNALS, max_step: float = 0.5e-9) -> list:
    return [f"tran 50p {stop:.6e} 0 {max_step:.4e}", f"wrdata {data_file} " + " ".join(signals)]


def trim_analysis(stop: float, data_file: str, period: float, supply: float) -> list:
    """The trim transient, halted once the logic raises done and resumed for one more symbol, so that the
    symbol after done is read whatever the search took; stop is the logic's worst case."""
    return [
        f"stop when v(logic_done) > {supply / 2:g}",
        f"tran 50p {stop:.6e} 0 {period / TRIM_STEPS_PER_SYMBOL:.4e}",
        "let trim_halted = time[length(time) - 1]",
        f"if trim_halted < {stop - period / 2:.6e}",
        f"let trim_end = trim_halted + {period:.6e}",
        "delete all",
        "stop when time > $&trim_end",
        "resume",
        "end",
        f"wrdata {data_file} " + " ".join(TRIM_SIGNALS),
    ]


def failures(text: str) -> list:
    return [line for line in text.splitlines()
            if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower()
            or "timestep too small" in line.lower()]


def read_waves(data_file: Path, signals=SIGNALS) -> dict:
    table = measure.read_table(data_file, len(signals) + 1)
    result = {"time": table[:, 0]}
    for column, signal in enumerate(signals, start=1):
        result[signal] = table[:, column]
    result["lp"] = result["v(xdut.lpp)"] - result["v(xdut.lpn)"]
    result["gate"] = result["v(xdut.vgrep)"] - result["v(xdut.vgsq)"]
    result["squarer"] = result["v(xdut.xcore.rp)"] - result["v(xdut.xcore.sq)"]
    return result


def print_figures(figures: dict) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def gains(probes: dict, position: int) -> tuple:
    """Squarer gain and chain gain, gate to output, between the nearest probed positions either side of the
    trim position, or the two nearest it where one side has none."""
    below = [probed for probed in probes if probed < position]
    above = [probed for probed in probes if probed > position]
    if below and above:
        low, high = max(below), min(above)
    else:
        nearest = sorted(probes, key=lambda probed: (abs(probed - position), probed))[:2]
        if len(nearest) < 2:
            raise measure.MeasurementError("the trim search read only one position")
        low, high = sorted(nearest)
    shift = probes[high]["gate"] - probes[low]["gate"]
    if shift <= 0:
        raise measure.MeasurementError(f"the gate shift does not rise from position {low} to {high}")
    return (-(probes[high]["squarer"] - probes[low]["squarer"]) / shift,
            -(probes[high]["lp"] - probes[low]["lp"]) / shift)
