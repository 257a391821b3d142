"""Symbol streams and RF pulse trains for the benches."""

from dataclasses import dataclass

import numpy as np

SIGMA = 89e-12
PRBS_SEED = 0b1011011
LEAD_IN_SYMBOLS = 8


@dataclass(frozen=True)
class Mode:
    name: str
    symbol_rate: float
    pulses_per_symbol: int
    threshold_steps: int

    @property
    def period(self) -> float:
        return 1.0 / self.symbol_rate


FAST = Mode("fast", 60e6, 4, 5)
SLOW = Mode("slow", 16e6, 16, 5)
MODES = {mode.name: mode for mode in (FAST, SLOW)}


def prbs7(count: int, seed: int = PRBS_SEED) -> list:
    """Bits of the x^7 + x^6 + 1 sequence, starting from a fixed non-zero state."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, not {seed}")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def gaussian_fifth(t: np.ndarray, sigma: float = SIGMA) -> np.ndarray:
    """Fifth derivative of a Gaussian, scaled to 1 V peak to peak."""
    x = np.asarray(t) / sigma
    shape = -(x**5 - 10 * x**3 + 15 * x) * np.exp(-x**2 / 2)
    fine = np.linspace(-6, 6, 12001)
    reference = -(fine**5 - 10 * fine**3 + 15 * fine) * np.exp(-fine**2 / 2)
    return shape / (reference.max() - reference.min())


def pulse_centres(bits, mode: Mode, start: float) -> list:
    slot = mode.period / mode.pulses_per_symbol
    return [start + k * mode.period + (j + 0.5) * slot
            for k, bit in enumerate(bits) if bit for j in range(mode.pulses_per_symbol)]


def pulse_pwl(centres, amplitude_pp: float, sigma: float = SIGMA, step: float = 10e-12,
              half_width: float = 5.5) -> tuple:
    """Breakpoints of the differential pulse train: dense inside each pulse, none between pulses.

    A 10 ps step gives 25 points per 4 GHz cycle and reads the settled signal 1.3% below a 5 ps step
    in half the time."""
    offsets = np.arange(-half_width * sigma, half_width * sigma + step / 2, step)
    shape = amplitude_pp * gaussian_fifth(offsets, sigma)
    shape[0] = shape[-1] = 0.0
    times, values = [0.0], [0.0]
    for centre in sorted(centres):
        if centre + offsets[0] <= times[-1]:
            raise ValueError(f"pulse at {centre:.4g} s overlaps the one before it")
        times.extend(centre + offsets)
        values.extend(shape)
    return np.array(times), np.array(values)


def pwl_sources(times, values, positive: str, negative: str) -> str:
    """Two SPICE PWL sources that each carry half of the differential voltage."""
    def source(name, node, sign):
        pairs = " ".join(f"{t:.10e} {sign * v / 2:.5e}" for t, v in zip(times, values))
        return f"{name} {node} 0 pwl({pairs})"
    return "\n".join([source("Vrfp", positive, +1), source("Vrfn", negative, -1)]) + "\n"


def mean_square(amplitude_pp: float, mode: Mode, sigma: float = SIGMA) -> float:
    """Mean square of the differential source voltage over a symbol of ones."""
    t = np.linspace(-8 * sigma, 8 * sigma, 20001)
    energy = np.trapezoid((amplitude_pp * gaussian_fifth(t, sigma))**2, t)
    return energy * mode.pulses_per_symbol / mode.period
