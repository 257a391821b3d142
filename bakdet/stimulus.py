"""Symbol streams and RF pulse trains for the benches."""

from dataclasses import dataclass

import numpy as np

SIGMA = 89e-12
PRBS_SEED = 0b1011011
LEAD_IN_SYMBOLS = 8
# The benches' pulses are nonzero within this many sigma of their centres.
PULSE_HALF_WIDTH = 5.5


@dataclass(frozen=True)
class Mode:
    name: str
    symbol_rate: float
    pulses_per_symbol: int
    threshold_steps: float
    # dump mode: the deciding edge comes this long after the centre of the symbol's last pulse
    dump: bool = False
    edge_after_last_pulse: float = None

    def __post_init__(self):
        if self.dump != (self.edge_after_last_pulse is not None):
            raise ValueError("a dump mode states its clock phase, and only a dump mode does")
        if self.dump and not 0 < self.edge_after_last_pulse < self.period / self.pulses_per_symbol:
            raise ValueError(f"the deciding edge {self.edge_after_last_pulse:.3g} s after the last pulse is "
                             f"outside its slot")

    @property
    def period(self) -> float:
        return 1.0 / self.symbol_rate

    @property
    def label(self) -> str:
        """The mode's name in file names and seeds: the rate, and dump where it dumps."""
        return f"{self.name}_dump" if self.dump else self.name

    @property
    def pulse_delay(self) -> float:
        """How much later than the centres of their slots the pulses sit against the clock. Without dump the
        deciding edge ends the symbol, half a slot after its last pulse."""
        if not self.dump:
            return 0.0
        return self.period / self.pulses_per_symbol / 2 - self.edge_after_last_pulse

    @property
    def code_steps(self) -> int:
        """Whole steps that the threshold adds to the trim code; the rest is the half step, held on."""
        return int(self.threshold_steps)


# The threshold is the trim plus 5 steps and a half (see the note on zeros after a one).
FAST = Mode("fast", 60e6, 4, 5.5)
SLOW = Mode("slow", 16e6, 16, 5.5)
MODES = {mode.name: mode for mode in (FAST, SLOW)}

# Dump mode decides nearer the last pulse, so that the dump ends before the next symbol's first pulse. Its
# steps balance the ones at 400 mVpp against the zeros after a one at 1.4 Vpp (note "Dump mode's threshold").
FAST_DUMP = Mode("fast", 60e6, 4, 6.5, dump=True, edge_after_last_pulse=1.0e-9)
SLOW_DUMP = Mode("slow", 16e6, 16, 5.5, dump=True, edge_after_last_pulse=1.0e-9)
DUMP_MODES = {mode.name: mode for mode in (FAST_DUMP, SLOW_DUMP)}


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


def pulse_train(t, bits, mode: Mode, start: float, amplitude_pp: float, sigma: float = SIGMA) -> np.ndarray:
    """The differential source voltage: one pulse in the middle of each slot of a symbol of ones."""
    t = np.asarray(t, float)
    slot = mode.period / mode.pulses_per_symbol
    index = np.floor((t - start) / slot)
    symbol = np.floor(index / mode.pulses_per_symbol).astype(int)
    inside = (symbol >= 0) & (symbol < len(bits))
    ones = np.zeros(t.shape)
    ones[inside] = np.asarray(bits)[symbol[inside]]
    return amplitude_pp * ones * gaussian_fifth(t - start - (index + 0.5) * slot, sigma)


def pulse_sources(bits, mode: Mode, start: float, amplitude_pp: float, positive: str, negative: str,
                  sigma: float = SIGMA, grid: float = 60e-12, half_width: float = PULSE_HALF_WIDTH) -> str:
    """Behavioural sources for the pulse train of pulse_train, each carrying half of the differential voltage.

    ngspice takes 4 to 5 timepoints between two breakpoints of a PWL source, so a PWL pulse on a 10 ps grid
    costs about 450. Here the pulse is a formula of time, and a gate source holds breakpoints only inside the
    pulses, 60 ps apart, which is enough to keep ngspice from stepping over a pulse."""
    slot = mode.period / mode.pulses_per_symbol
    if 2 * half_width * sigma >= slot - 2 * grid:
        raise ValueError(f"pulses of {2 * half_width * sigma:.3g} s don't fit slots of {slot:.3g} s")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")

    # gate: 1 over symbols of ones, with a breakpoint grid inside each pulse
    times, values = [0.0], [0.0]
    ramp = 20e-12
    steps = int(np.ceil(half_width * sigma / grid))
    for k, bit in enumerate(bits):
        edge = start + k * mode.period
        before = bits[k - 1] if k else 0
        if bit != before:
            times += [edge - ramp / 2, edge + ramp / 2]
            values += [before, bit]
        if bit:
            for j in range(mode.pulses_per_symbol):
                centre = edge + (j + 0.5) * slot
                times += [centre + i * grid for i in range(-steps, steps + 1)]
                values += [1] * (2 * steps + 1)
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the gate's breakpoints don't rise")
    gate = " ".join(f"{t:.10e} {v}" for t, v in zip(times, values))

    # fifth derivative of a Gaussian in each slot
    fine = np.linspace(-6, 6, 12001)
    reference = -(fine**5 - 10 * fine**3 + 15 * fine) * np.exp(-fine**2 / 2)
    scale = amplitude_pp / (reference.max() - reference.min()) / 2
    x = f"((time-{start:.10e}-(floor((time-{start:.10e})/{slot:.10e})+0.5)*{slot:.10e})/{sigma:.6e})"
    shape = f"(-{x}*({x}*{x}*({x}*{x}-10)+15)*exp(-{x}*{x}/2))"
    return "\n".join([
        f"Vrf_gate rf_gate 0 pwl({gate})",
        f"Brfp {positive} 0 V = {scale:.8e}*v(rf_gate)*{shape}",
        f"Brfn {negative} 0 V = {-scale:.8e}*v(rf_gate)*{shape}",
    ]) + "\n"


def mean_square(amplitude_pp: float, mode: Mode, sigma: float = SIGMA) -> float:
    """Mean square of the differential source voltage over a symbol of ones."""
    t = np.linspace(-8 * sigma, 8 * sigma, 20001)
    energy = np.trapezoid((amplitude_pp * gaussian_fifth(t, sigma))**2, t)
    return energy * mode.pulses_per_symbol / mode.period
