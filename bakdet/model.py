"""Model of the low-pass output and of the symbol error rate, built from the figures of the model bench.

The low-pass output is

    lp(t) = G·k·(h_sq ∗ h_lp ∗ v²)(t) + V_os

with v the source's open-circuit differential voltage, h_sq and h_lp one-pole responses of unit DC gain
(the squarer node's pole and the low-pass pole of the mode), G·k the conversion in volts at the comparator
per V² of mean square, and V_os the trimmed offset. A symbol is decided at its end against the threshold,
N steps above the trim code, with Gaussian noise of the mode's sigma and the trimmed offset at the end of
its 3-sigma range that hurts that symbol. What is left of the three symbols before it adds to its level.

The error rate is not monotonic in amplitude. It falls while the ones clear the threshold, then rises again
once the residue of the ones before a zero lifts that zero to it, so a rate is reached over a window of
amplitudes, which can close below the 400 mVpp of the binding rows.

In dump mode the low-pass outputs are shorted for about a nanosecond, from a fixed delay after every
deciding edge until t_d after it, so each symbol starts from rest. t_d is the bench's dump_end_ns, read in
fast dump mode and taken at both rates. A symbol's level at its own deciding edge, a period T after the
edge before, is

    lp_d = G·k·(h_sq ∗ h_lp ∗ v_s²)(T)

with v_s the symbol's own pulses alone, delayed against the clock by the dump mode's pulse delay, so that
the edge comes a fixed time after the centre of the last pulse. A zero's level is zero, and a dump that
would take more than 1e-3 of a symbol's pulses fails the model. The threshold's steps move the static
level of the output, which starts from zero at t_d and recovers with the low-pass pole f_lp, so at the edge
they carry

    r = 1 - exp(-2π·f_lp·(T - t_d))

of their settled value: the threshold is N_d steps times the step times r, with N_d the dump mode's own
steps. The trimmed offset keeps the specification's bound at the comparator input, since the trim runs in
dump mode too. No symbol before adds to the level, and the error rate is the mean of a one's and a zero's.
The noise is the mode's sigma as without dump. The tail that a strong symbol leaves on the squarer's gate
bias past the dump is left out, so a zero after a strong one sits lower in the model than on the transistors.

The noise sigma is an estimate from .noise at the released operating point, with the comparator's own
noise added in power. ngspice has no periodic noise analysis, so every error rate here rests on that
estimate and none is simulated.
"""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from . import stimulus

POLES = ("fast", "slow")
FIGURES = ("conversion_v_per_v2", "squarer_pole_mhz", "fast_pole_mhz", "slow_pole_mhz", "step_mv", "offset_mv",
           "threshold_steps", "fast_noise_uv", "slow_noise_uv", "dump_end_ns", "fast_dump_threshold_steps",
           "slow_dump_threshold_steps")

# The specification's bound on the 3-sigma trimmed offset. The model bench runs with nominal devices,
# so its own offset is one sample and no 3-sigma; the error rates take the bound.
OFFSET_BOUND = 10e-3

# time step of the responses, 1/25 of a period of v² at 4 GHz
TIME_STEP = 5e-12
LOWEST_AMPLITUDE = 1e-3
HIGHEST_AMPLITUDE = 2.0
GRID_POINTS = 400

# Symbols before the decided one whose residue the level takes. The fourth one back would add at most
# 0.011 mV at 400 mVpp at ss_cold, 0.5% of the noise sigma, and symbol_response fails if it grows past
# 1e-3 of a symbol's own response.
MEMORY = 3
LEFT_OUT_BOUND = 1e-3


class ModelError(ValueError):
    """A parameter of the model is missing or not believable, or a figure can't be reached."""


def tail(x: float) -> float:
    """Probability that a standard Gaussian exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def one_pole(time, signal, pole_hz: float) -> np.ndarray:
    """Response of a one-pole low-pass of unit DC gain, starting at rest, to a signal taken as linear
    between its samples, which is exact for such a signal."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.size != signal.size or time.size < 2:
        raise ModelError("a response needs matching time and signal samples, at least two")
    step = np.diff(time)
    if np.any(step <= 0):
        raise ModelError("time must rise")
    if not (math.isfinite(pole_hz) and pole_hz > 0):
        raise ModelError(f"a pole of {pole_hz} Hz is not positive")
    tau = 1 / (2 * math.pi * pole_hz)
    decay = np.exp(-step / tau)
    slope = np.diff(signal) / step
    output = np.empty(signal.size)
    output[0] = 0.0
    y = 0.0
    for n in range(step.size):
        # the forced response of a ramp lags it by tau
        y = signal[n + 1] - slope[n] * tau + (y - signal[n] + slope[n] * tau) * decay[n]
        output[n + 1] = y
    return output


def two_pole(time, signal, first_hz: float, second_hz: float) -> np.ndarray:
    return one_pole(time, one_pole(time, signal, first_hz), second_hz)


def hurting_offset(bit: int, offsets) -> float:
    """The end of the trimmed offset's range that moves the output towards the wrong decision:
    the lower for a one, the higher for a zero."""
    low, high = sorted(offsets)
    if bit not in (0, 1):
        raise ModelError(f"a bit is 0 or 1, not {bit!r}")
    return low if bit else high


def number(figures: dict, name: str) -> float:
    if name not in figures:
        raise ModelError(f"the model needs {name}, which the figures lack")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {figures[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    return value


@dataclass(frozen=True)
class Window:
    """Amplitudes in Vpp over which the error rate is at most its target, and the lowest rate with its
    amplitude. high is None where the rate still holds at HIGHEST_AMPLITUDE."""
    low: float
    high: float | None
    lowest_rate: float
    lowest_at: float


@dataclass
class Model:
    conversion: float
    squarer_pole: float
    poles: dict
    step: float
    offset: float
    threshold_steps: float
    noise: dict
    dump_end: float
    dump_threshold_steps: dict
    offset_bound: float = OFFSET_BOUND
    responses: dict = field(default_factory=dict, repr=False, compare=False)

    @classmethod
    def from_figures(cls, figures: dict, offset_bound: float = OFFSET_BOUND) -> "Model":
        """The model from the model bench's printed figures (name to number, in the bench's units)."""
        values = {name: number(figures, name) for name in FIGURES}
        for name in FIGURES:
            if name != "offset_mv" and values[name] <= 0:
                raise ModelError(f"{name} = {values[name]} must be positive")
        # a threshold may hold a half step above its whole steps
        for name in ("threshold_steps", *(f"{pole}_dump_threshold_steps" for pole in POLES)):
            if 2 * values[name] != round(2 * values[name]):
                raise ModelError(f"{name} = {values[name]} is not a multiple of half a step")
        if not (math.isfinite(offset_bound) and offset_bound >= 0):
            raise ModelError(f"an offset bound of {offset_bound} V is not usable")
        model = cls(conversion=values["conversion_v_per_v2"],
                    squarer_pole=1e6 * values["squarer_pole_mhz"],
                    poles={pole: 1e6 * values[f"{pole}_pole_mhz"] for pole in POLES},
                    step=1e-3 * values["step_mv"],
                    offset=1e-3 * values["offset_mv"],
                    threshold_steps=round(2 * values["threshold_steps"]) / 2,
                    noise={pole: 1e-6 * values[f"{pole}_noise_uv"] for pole in POLES},
                    dump_end=1e-9 * values["dump_end_ns"],
                    dump_threshold_steps={pole: round(2 * values[f"{pole}_dump_threshold_steps"]) / 2
                                          for pole in POLES},
                    offset_bound=offset_bound)

        # a dump that reaches into a symbol's pulses fails here, not in a window
        for pole in POLES:
            model.symbol_response(stimulus.DUMP_MODES[pole].pulses_per_symbol, pole, dump=True)
        return model

    @property
    def threshold(self) -> float:
        return self.threshold_steps * self.step

    def recovery(self, pole: str) -> float:
        """r, the share of their settled value that the offset and the threshold's steps regain between the
        dump's end and the next deciding edge."""
        frequency = self.pole(pole)
        settling = stimulus.DUMP_MODES[pole].period - self.dump_end
        if settling <= 0:
            raise ModelError(f"a dump that ends {1e9 * self.dump_end:.3g} ns after the edge leaves no time to "
                             f"settle before the next one at the {pole} pole")
        return 1 - math.exp(-2 * math.pi * frequency * settling)

    def decision_threshold(self, pole: str, dump: bool = False) -> float:
        """The threshold at the comparator at the deciding edge."""
        if not dump:
            return self.threshold
        recovered = self.recovery(pole)
        return self.dump_threshold_steps[pole] * self.step * recovered

    def pole(self, pole: str) -> float:
        if pole not in POLES:
            raise ModelError(f"the pole is 'fast' or 'slow', not {pole!r}")
        return self.poles[pole]

    def low_pass(self, time, source, pole: str) -> np.ndarray:
        """lp(t) for a sampled source voltage v(t), at rest before the first sample."""
        squared = np.asarray(source, float)**2
        return self.conversion * two_pole(time, squared, self.squarer_pole, self.pole(pole)) + self.offset

    def symbol_response(self, pulses: int, pole: str, dump: bool = False) -> tuple:
        """Low-pass output above its quiet level per V² of amplitude_pp², for one symbol of ones that
        starts at rest, at the end of that symbol and at the end of each of the MEMORY symbols after it.
        In dump mode only at its own deciding edge, since the dump clears it before the next symbol."""
        if dump:
            return self.dump_response(pulses, pole)
        key = (pulses, pole)
        if key not in self.responses:
            mode = symbol_mode(pulses, pole)
            ends = MEMORY + 2
            time = np.arange(0, ends * mode.period + TIME_STEP / 2, TIME_STEP)
            train = stimulus.pulse_train(time, [1] + [0] * (ends - 1), mode, 0.0, 1.0)
            response = self.conversion * two_pole(time, train**2, self.squarer_pole, self.pole(pole))
            values = [float(np.interp(k * mode.period, time, response)) for k in range(1, ends + 1)]
            if abs(values[-1]) > LEFT_OUT_BOUND * values[0]:
                raise ModelError(f"{MEMORY + 1} symbols after a one its residue is still {values[-1] / values[0]:.2g} "
                                 f"of its own level with {pulses} pulses at the {pole} pole, more than the model "
                                 f"leaves out")
            self.responses[key] = tuple(values[:-1])
        return self.responses[key]

    def dump_response(self, pulses: int, pole: str) -> tuple:
        key = (pulses, pole, "dump")
        if key not in self.responses:
            mode = symbol_mode(pulses, pole, dump=True)
            time = np.linspace(0, mode.period, int(round(mode.period / TIME_STEP)) + 1)
            train = stimulus.pulse_train(time, [1], mode, mode.pulse_delay, 1.0)
            squared = train**2

            # the dump may take no more of the symbol's own pulses than the model leaves out elsewhere
            energy = np.concatenate([[0.0], np.cumsum(np.diff(time) * (squared[1:] + squared[:-1]) / 2)])
            latest = float(np.interp(LEFT_OUT_BOUND * energy[-1], energy, time))
            if self.dump_end > latest:
                raise ModelError(f"the dump ends {1e9 * self.dump_end:.3g} ns after the edge and takes more than "
                                 f"{LEFT_OUT_BOUND:g} of a symbol of {pulses} pulses at the {pole} pole, whose first "
                                 f"pulse it must leave by {1e9 * latest:.3g} ns")
            response = self.conversion * two_pole(time, squared, self.squarer_pole, self.pole(pole))
            self.responses[key] = (float(response[-1]),)
        return self.responses[key]

    def level(self, amplitude_pp: float, bits, pulses: int, pole: str, dump: bool = False) -> float:
        """Noiseless output above the quiet level at the end of the last of bits, the earliest first. Bits more
        than MEMORY symbols before the last are left out, and in dump mode every bit before the last."""
        bits = list(bits)
        if not bits or any(bit not in (0, 1) for bit in bits):
            raise ModelError(f"bits are one or more of 0 and 1, not {bits!r}")
        response = self.symbol_response(pulses, pole, dump)
        latest_first = bits[::-1][:MEMORY + 1]
        return amplitude_pp**2 * sum(bit * value for bit, value in zip(latest_first, response))

    def case_errors(self, amplitude_pp: float, pulses: int, pole: str, dump: bool = False) -> dict:
        """Error probability of a symbol after each history of MEMORY symbols, keyed by the bits with the
        decided one last; in dump mode of a zero and a one alone."""
        if not (math.isfinite(amplitude_pp) and amplitude_pp >= 0):
            raise ModelError(f"an amplitude of {amplitude_pp} Vpp is not usable")
        offsets = (-self.offset_bound, self.offset_bound)
        threshold = self.decision_threshold(pole, dump)
        errors = {}
        for bits in itertools.product((0, 1), repeat=1 if dump else MEMORY + 1):
            bit = bits[-1]
            level = self.level(amplitude_pp, bits, pulses, pole, dump) + hurting_offset(bit, offsets)
            margin = level - threshold if bit else threshold - level
            errors[bits] = tail(margin / self.noise[pole])
        return errors

    def error_rate(self, amplitude_pp: float, pulses: int, pole: str, dump: bool = False) -> float:
        """Symbol error probability on random data, the mean over every history of MEMORY symbols.

        Independent and equally likely bits see each history equally often, and PRBS7 does so to within one
        in 127. The worst history alone would be the rate of a stream that repeats it; case_errors gives it."""
        errors = self.case_errors(amplitude_pp, pulses, pole, dump)
        return sum(errors.values()) / len(errors)

    def scan(self, pulses: int, pole: str, dump: bool = False) -> tuple:
        """Error rates on a geometric grid of amplitudes, and the lowest rate with its amplitude. The grid's
        lowest point is refined between its neighbours, because a window narrower than a grid step can hold
        rates that no grid point shows."""
        grid = np.geomspace(LOWEST_AMPLITUDE, HIGHEST_AMPLITUDE, GRID_POINTS)
        rates = np.array([self.error_rate(amplitude, pulses, pole, dump) for amplitude in grid])
        k = int(np.argmin(rates))
        at = golden_minimum(lambda amplitude: self.error_rate(amplitude, pulses, pole, dump),
                            grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)])
        lowest = self.error_rate(at, pulses, pole, dump)
        if lowest > rates[k]:
            lowest, at = float(rates[k]), float(grid[k])
        return grid, rates, lowest, at

    def window(self, rate: float, pulses: int, pole: str, dump: bool = False) -> Window:
        """The amplitudes whose error rate is at most rate."""
        if not 0 < rate < 0.5:
            raise ModelError(f"an error rate of {rate} is not between 0 and 0.5")
        grid, rates, lowest, at = self.scan(pulses, pole, dump)
        where = f"with {pulses} pulses at the {pole} pole{' in dump mode' if dump else ''}"
        if lowest > rate:
            raise ModelError(f"no amplitude up to {HIGHEST_AMPLITUDE} Vpp reaches {rate:g} {where}; the lowest "
                             f"rate is {lowest:.3g}, at {1e3 * at:.4g} mVpp")

        # one run of reaching points around the lowest
        place = int(np.searchsorted(grid, at))
        amplitudes = np.insert(grid, place, at)
        reached = np.insert(rates <= rate, place, True)
        first = last = place
        while first > 0 and reached[first - 1]:
            first -= 1
        while last < amplitudes.size - 1 and reached[last + 1]:
            last += 1
        if reached[:first].any() or reached[last + 1:].any():
            raise ModelError(f"the rate reaches {rate:g} in more than one window of amplitude {where}")

        def edge(failing, reaching):
            for _ in range(60):
                middle = math.sqrt(failing * reaching)
                if self.error_rate(middle, pulses, pole, dump) <= rate:
                    reaching = middle
                else:
                    failing = middle
            return float(reaching)

        low = float(amplitudes[0]) if first == 0 else edge(amplitudes[first - 1], amplitudes[first])
        high = None if last == amplitudes.size - 1 else edge(amplitudes[last + 1], amplitudes[last])
        return Window(low, high, lowest, at)

    def sensitivity(self, rate: float, pulses: int, pole: str, dump: bool = False) -> float:
        """The smallest amplitude in Vpp whose error rate is at most rate, the lower edge of its window."""
        return self.window(rate, pulses, pole, dump).low


def golden_minimum(function, low: float, high: float, iterations: int = 60) -> float:
    """The argument between low and high, both positive, where a function with one minimum there is lowest,
    searched on a logarithmic scale."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    at_c, at_d = function(math.exp(c)), function(math.exp(d))
    for _ in range(iterations):
        if at_c <= at_d:
            b, d, at_d = d, c, at_c
            c = b - ratio * (b - a)
            at_c = function(math.exp(c))
        else:
            a, c, at_c = c, d, at_d
            d = a + ratio * (b - a)
            at_d = function(math.exp(d))
    return math.exp((a + b) / 2)


def symbol_mode(pulses: int, pole: str, dump: bool = False) -> stimulus.Mode:
    """A symbol of the given number of pulses in equal slots, at the symbol rate of the mode whose pole it is,
    and in dump mode at that mode's clock phase."""
    if pole not in stimulus.MODES:
        raise ModelError(f"the pole is 'fast' or 'slow', not {pole!r}")
    if not isinstance(pulses, (int, np.integer)) or isinstance(pulses, bool) or pulses < 1:
        raise ModelError(f"pulses per symbol must be a whole number of at least 1, not {pulses!r}")
    if not dump:
        mode = stimulus.MODES[pole]
        return stimulus.Mode(mode.name, mode.symbol_rate, int(pulses), mode.threshold_steps)
    mode = stimulus.DUMP_MODES[pole]
    try:
        return stimulus.Mode(mode.name, mode.symbol_rate, int(pulses), mode.threshold_steps, dump=True,
                             edge_after_last_pulse=mode.edge_after_last_pulse)
    except ValueError as error:
        raise ModelError(f"{pulses} pulses at the {pole} pole in dump mode: {error}") from None
