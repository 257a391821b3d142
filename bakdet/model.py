"""Model of the low-pass output and of the symbol error rate, built from the figures of the model bench.

The low-pass output is

    lp(t) = G·k·(h_sq ∗ h_lp ∗ v²)(t) + V_os

with v the source's open-circuit differential voltage, h_sq and h_lp one-pole responses of unit DC gain
(the squarer node's pole and the low-pass pole of the mode), G·k the conversion in volts at the comparator
per V² of mean square, and V_os the trimmed offset. A symbol is decided at its end against the threshold,
N steps above the trim code, with Gaussian noise of the mode's sigma and the trimmed offset at the end of
its 3-sigma range that hurts that symbol.

The noise sigma is an estimate from .noise at the released operating point, with the comparator's own
noise added in power. ngspice has no periodic noise analysis, so every error rate here rests on that
estimate and none is simulated.
"""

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


@dataclass
class Model:
    conversion: float
    squarer_pole: float
    poles: dict
    step: float
    offset: float
    threshold_steps: int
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
        steps = values["threshold_steps"]
        if steps != round(steps):
            raise ModelError(f"threshold_steps = {steps} is not a whole number of steps")
        if not (math.isfinite(offset_bound) and offset_bound >= 0):
            raise ModelError(f"an offset bound of {offset_bound} V is not usable")
        return cls(conversion=values["conversion_v_per_v2"],
                   squarer_pole=1e6 * values["squarer_pole_mhz"],
                   poles={pole: 1e6 * values[f"{pole}_pole_mhz"] for pole in POLES},
                   step=1e-3 * values["step_mv"],
                   offset=1e-3 * values["offset_mv"],
                   threshold_steps=int(round(steps)),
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
        starts at zero, at the end of that symbol and at the end of the next."""
        key = (pulses, pole)
        if key not in self.responses:
            mode = symbol_mode(pulses, pole)
            time = np.arange(0, 2 * mode.period + TIME_STEP / 2, TIME_STEP)
            train = stimulus.pulse_train(time, [1, 0], mode, 0.0, 1.0)
            response = self.conversion * two_pole(time, train**2, self.squarer_pole, self.pole(pole))
            self.responses[key] = tuple(float(np.interp(k * mode.period, time, response)) for k in (1, 2))
        return self.responses[key]

    def case_errors(self, amplitude_pp: float, pulses: int, pole: str) -> dict:
        """Error probability of a symbol for each (symbol before, symbol) pair."""
        if not (math.isfinite(amplitude_pp) and amplitude_pp >= 0):
            raise ModelError(f"an amplitude of {amplitude_pp} Vpp is not usable")
        own, next_symbol = (amplitude_pp**2 * value for value in self.symbol_response(pulses, pole))
        offsets = (-self.offset_bound, self.offset_bound)
        sigma = self.noise[pole]
        errors = {}
        for before in (0, 1):
            for bit in (0, 1):
                level = bit * own + before * next_symbol + hurting_offset(bit, offsets)
                margin = level - self.threshold if bit else self.threshold - level
                errors[(before, bit)] = tail(margin / sigma)
        return errors

    def error_rate(self, amplitude_pp: float, pulses: int, pole: str) -> float:
        """Symbol error probability, the mean over ones and zeros after a one and after a zero."""
        errors = self.case_errors(amplitude_pp, pulses, pole)
        return sum(errors.values()) / len(errors)

    def sensitivity(self, rate: float, pulses: int, pole: str) -> float:
        """The smallest amplitude in Vpp whose error rate is at most rate."""
        if not 0 < rate < 0.5:
            raise ModelError(f"an error rate of {rate} is not between 0 and 0.5")

        # the rate falls with amplitude until the zeros after a one start to fail
        grid = np.geomspace(LOWEST_AMPLITUDE, HIGHEST_AMPLITUDE, 400)
        rates = [self.error_rate(amplitude, pulses, pole) for amplitude in grid]
        below = [amplitude for amplitude, reached in zip(grid, rates) if reached <= rate]
        if not below:
            lowest = int(np.argmin(rates))
            raise ModelError(f"no amplitude up to {HIGHEST_AMPLITUDE} Vpp reaches {rate:g} with {pulses} pulses at "
                             f"the {pole} pole; the lowest rate is {rates[lowest]:.3g}, at {grid[lowest]:.3g} Vpp")
        high = below[0]
        if high == grid[0]:
            return float(high)
        low = grid[np.searchsorted(grid, high) - 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.error_rate(middle, pulses, pole) <= rate:
                high = middle
            else:
                low = middle
        return float(high)


def symbol_mode(pulses: int, pole: str) -> stimulus.Mode:
    """A symbol of the given number of pulses in equal slots, at the symbol rate of the mode whose pole it is."""
    if pole not in stimulus.MODES:
        raise ModelError(f"the pole is 'fast' or 'slow', not {pole!r}")
    if not isinstance(pulses, (int, np.integer)) or isinstance(pulses, bool) or pulses < 1:
        raise ModelError(f"pulses per symbol must be a whole number of at least 1, not {pulses!r}")
    mode = stimulus.MODES[pole]
    return stimulus.Mode(mode.name, mode.symbol_rate, int(pulses), mode.threshold_steps)
