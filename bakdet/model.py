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
           "threshold_steps", "fast_noise_uv", "slow_noise_uv")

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
    offset_bound: float = OFFSET_BOUND
    responses: dict = field(default_factory=dict, repr=False, compare=False)

    @classmethod
    def from_figures(cls, figures: dict, offset_bound: float = OFFSET_BOUND) -> "Model":
        """The model from the model bench's printed figures (name to number, in the bench's units)."""
        values = {name: number(figures, name) for name in FIGURES}
        for name in FIGURES:
            if name != "offset_mv" and values[name] <= 0:
                raise ModelError(f"{name} = {values[name]} must be positive")
        # the threshold may hold a half step above its whole steps
        steps = values["threshold_steps"]
        if 2 * steps != round(2 * steps):
            raise ModelError(f"threshold_steps = {steps} is not a multiple of half a step")
        if not (math.isfinite(offset_bound) and offset_bound >= 0):
            raise ModelError(f"an offset bound of {offset_bound} V is not usable")
        return cls(conversion=values["conversion_v_per_v2"],
                   squarer_pole=1e6 * values["squarer_pole_mhz"],
                   poles={pole: 1e6 * values[f"{pole}_pole_mhz"] for pole in POLES},
                   step=1e-3 * values["step_mv"],
                   offset=1e-3 * values["offset_mv"],
                   threshold_steps=round(2 * steps) / 2,
                   noise={pole: 1e-6 * values[f"{pole}_noise_uv"] for pole in POLES},
                   offset_bound=offset_bound)

    @property
    def threshold(self) -> float:
        return self.threshold_steps * self.step

    def pole(self, pole: str) -> float:
        if pole not in POLES:
            raise ModelError(f"the pole is 'fast' or 'slow', not {pole!r}")
        return self.poles[pole]

    def low_pass(self, time, source, pole: str) -> np.ndarray:
        """lp(t) for a sampled source voltage v(t), at rest before the first sample."""
        squared = np.asarray(source, float)**2
        return self.conversion * two_pole(time, squared, self.squarer_pole, self.pole(pole)) + self.offset

    def symbol_response(self, pulses: int, pole: str) -> tuple:
        """Low-pass output above its quiet level per V² of amplitude_pp², for one symbol of ones that
        starts at rest, at the end of that symbol and at the end of each of the MEMORY symbols after it."""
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

    def level(self, amplitude_pp: float, bits, pulses: int, pole: str) -> float:
        """Noiseless output above the quiet level at the end of the last of bits, the earliest first. Bits more
        than MEMORY symbols before the last are left out."""
        bits = list(bits)
        if not bits or any(bit not in (0, 1) for bit in bits):
            raise ModelError(f"bits are one or more of 0 and 1, not {bits!r}")
        response = self.symbol_response(pulses, pole)
        latest_first = bits[::-1][:MEMORY + 1]
        return amplitude_pp**2 * sum(bit * value for bit, value in zip(latest_first, response))

    def case_errors(self, amplitude_pp: float, pulses: int, pole: str) -> dict:
        """Error probability of a symbol after each history of MEMORY symbols, keyed by the bits with the
        decided one last."""
        if not (math.isfinite(amplitude_pp) and amplitude_pp >= 0):
            raise ModelError(f"an amplitude of {amplitude_pp} Vpp is not usable")
        offsets = (-self.offset_bound, self.offset_bound)
        errors = {}
        for bits in itertools.product((0, 1), repeat=MEMORY + 1):
            bit = bits[-1]
            level = self.level(amplitude_pp, bits, pulses, pole) + hurting_offset(bit, offsets)
            margin = level - self.threshold if bit else self.threshold - level
            errors[bits] = tail(margin / self.noise[pole])
        return errors

    def error_rate(self, amplitude_pp: float, pulses: int, pole: str) -> float:
        """Symbol error probability on random data, the mean over every history of MEMORY symbols.

        Independent and equally likely bits see each history equally often, and PRBS7 does so to within one
        in 127. The worst history alone would be the rate of a stream that repeats it; case_errors gives it."""
        errors = self.case_errors(amplitude_pp, pulses, pole)
        return sum(errors.values()) / len(errors)

    def scan(self, pulses: int, pole: str) -> tuple:
        """Error rates on a geometric grid of amplitudes, and the lowest rate with its amplitude. The grid's
        lowest point is refined between its neighbours, because a window narrower than a grid step can hold
        rates that no grid point shows."""
        grid = np.geomspace(LOWEST_AMPLITUDE, HIGHEST_AMPLITUDE, GRID_POINTS)
        rates = np.array([self.error_rate(amplitude, pulses, pole) for amplitude in grid])
        k = int(np.argmin(rates))
        at = golden_minimum(lambda amplitude: self.error_rate(amplitude, pulses, pole),
                            grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)])
        lowest = self.error_rate(at, pulses, pole)
        if lowest > rates[k]:
            lowest, at = float(rates[k]), float(grid[k])
        return grid, rates, lowest, at

    def window(self, rate: float, pulses: int, pole: str) -> Window:
        """The amplitudes whose error rate is at most rate."""
        if not 0 < rate < 0.5:
            raise ModelError(f"an error rate of {rate} is not between 0 and 0.5")
        grid, rates, lowest, at = self.scan(pulses, pole)
        if lowest > rate:
            raise ModelError(f"no amplitude up to {HIGHEST_AMPLITUDE} Vpp reaches {rate:g} with {pulses} pulses at "
                             f"the {pole} pole; the lowest rate is {lowest:.3g}, at {1e3 * at:.4g} mVpp")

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
            raise ModelError(f"the rate reaches {rate:g} in more than one window of amplitude with {pulses} pulses "
                             f"at the {pole} pole")

        def edge(failing, reaching):
            for _ in range(60):
                middle = math.sqrt(failing * reaching)
                if self.error_rate(middle, pulses, pole) <= rate:
                    reaching = middle
                else:
                    failing = middle
            return float(reaching)

        low = float(amplitudes[0]) if first == 0 else edge(amplitudes[first - 1], amplitudes[first])
        high = None if last == amplitudes.size - 1 else edge(amplitudes[last + 1], amplitudes[last])
        return Window(low, high, lowest, at)

    def sensitivity(self, rate: float, pulses: int, pole: str) -> float:
        """The smallest amplitude in Vpp whose error rate is at most rate, the lower edge of its window."""
        return self.window(rate, pulses, pole).low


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


def symbol_mode(pulses: int, pole: str) -> stimulus.Mode:
    """A symbol of the given number of pulses in equal slots, at the symbol rate of the mode whose pole it is."""
    if pole not in stimulus.MODES:
        raise ModelError(f"the pole is 'fast' or 'slow', not {pole!r}")
    if not isinstance(pulses, (int, np.integer)) or isinstance(pulses, bool) or pulses < 1:
        raise ModelError(f"pulses per symbol must be a whole number of at least 1, not {pulses!r}")
    mode = stimulus.MODES[pole]
    return stimulus.Mode(mode.name, mode.symbol_rate, int(pulses), mode.threshold_steps)
