"""Seeded noise at the comparator's deciding edges through the trim search, drawn from the spectrum at its input."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError
from .splice import splice

SOURCE = "Vtrim_noise"
NOISY_NET = "lpp_noisy"

# The comparator's positive input leaves the core's lpp for its own net, and the noise source joins them.
COMPARATOR_INPUT = {r"^(xcomp\s+vdd\s+vss\s+)lpp(\s)": rf"\g<1>{NOISY_NET}\2"}


@dataclass(frozen=True)
class Spectrum:
    """Noise density of v(lpp, lpn) in V/rtHz over the band from low to high, and the rms of the
    comparator's own part referred to its input."""
    frequency: np.ndarray
    density: np.ndarray
    low: float
    high: float
    comparator: float


@dataclass(frozen=True)
class Powers:
    """Noise power per decision, split by how it moves over a sequence of count decisions: the frozen part
    below one cycle a sequence, the power of each harmonic of the sequence from the first up to half the
    decision rate, and the comparator's own part, independent from decision to decision."""
    count: int
    frozen: float
    harmonics: np.ndarray
    comparator: float

    @property
    def sigma(self) -> float:
        return math.sqrt(self.frozen + float(np.sum(self.harmonics)) + self.comparator)


@dataclass(frozen=True)
class Draw:
    values: np.ndarray
    frozen: float
    sigma: float

    @property
    def rms(self) -> float:
        return float(np.sqrt(np.mean(self.values**2)))


def check_spectrum(spectrum: Spectrum) -> None:
    frequency, density = np.asarray(spectrum.frequency, float), np.asarray(spectrum.density, float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != density.size:
        raise MeasurementError("a spectrum needs at least two points of frequency and density")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the spectrum's frequencies do not rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("a noise density is negative or not finite")
    if not 0 < spectrum.low < spectrum.high:
        raise MeasurementError(f"the band {spectrum.low:.4g} to {spectrum.high:.4g} Hz is empty or not positive")
    if frequency[0] > spectrum.low * (1 + 1e-9) or frequency[-1] < spectrum.high * (1 - 1e-9):
        raise MeasurementError(f"the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                               f"not the band {spectrum.low:.4g} to {spectrum.high:.4g} Hz")
    if not math.isfinite(spectrum.comparator) or spectrum.comparator < 0:
        raise MeasurementError(f"the comparator's rms {spectrum.comparator!r} is negative or not finite")


def cumulative_power(frequency, density, points) -> np.ndarray:
    """The integral of density squared from the first frequency up to each point, taking the power as a
    power law of frequency between neighbouring points, as noise.band_power does."""
    frequency, power = np.asarray(frequency, float), np.asarray(density, float)**2
    points = np.asarray(points, float)
    if np.any(points < frequency[0] * (1 - 1e-12)) or np.any(points > frequency[-1] * (1 + 1e-12)):
        raise MeasurementError("a point lies outside the spectrum")
    points = np.clip(points, frequency[0], frequency[-1])
    f1, f2, p1, p2 = frequency[:-1], frequency[1:], power[:-1], power[1:]

    # power-law exponent of each segment; a zero at either end makes the segment linear
    linear = (p1 == 0) | (p2 == 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.where(linear, 0.0, np.log(p2 / p1) / np.log(f2 / f1))

    def partial(k, x):
        """Integral over segment k from its start to x."""
        a = exponent[k]
        ratio = x / f1[k]
        near_one = np.abs(a + 1) < 1e-9
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            law = np.where(near_one, p1[k] * f1[k] * np.log(ratio),
                           p1[k] * f1[k] * (ratio**(a + 1) - 1) / np.where(near_one, 1, a + 1))
        slope = (p2[k] - p1[k]) / (f2[k] - f1[k])
        straight = p1[k] * (x - f1[k]) + slope * (x - f1[k])**2 / 2
        return np.where(linear[k], straight, law)

    segments = partial(np.arange(f1.size), f2)
    before = np.concatenate([[0.0], np.cumsum(segments)])
    index = np.clip(np.searchsorted(frequency, points, side="right") - 1, 0, f1.size - 1)
    result = before[index] + partial(index, points)
    if not np.all(np.isfinite(result)):
        raise MeasurementError("the spectrum's integral is not finite")
    return result


def sampled_powers(spectrum: Spectrum, period: float, count: int) -> Powers:
    """The powers of the noise sampled once a period over count decisions. Sampling folds the whole band
    into the band below half the decision rate, so each harmonic's power gathers the spectrum around every
    multiple of the rate on either side."""
    check_spectrum(spectrum)
    if period <= 0 or count < 2:
        raise MeasurementError(f"a sequence needs a positive period and at least two decisions, not {count}")
    rate = 1 / period
    fundamental = rate / count
    if fundamental <= spectrum.low:
        raise MeasurementError(f"a sequence of {count} decisions is longer than the band's lowest frequency allows")

    # edges in the folded band: the frozen part, then one bin per harmonic up to half the rate
    harmonics = count // 2
    edges = np.concatenate([[spectrum.low, fundamental],
                            (np.arange(2, harmonics + 1) - 0.5) * fundamental, [rate / 2]])

    def integral(points):
        inside = np.clip(points, spectrum.low, spectrum.high)
        return cumulative_power(spectrum.frequency, spectrum.density, inside)

    # every image of each bin, m times the rate on either side, clipped to the band
    images = np.arange(0, math.ceil(spectrum.high / rate) + 2)
    upper = integral(images[:, None] * rate + edges[None, :])
    lower = integral(images[1:, None] * rate - edges[None, :])
    folded = np.diff(upper, axis=1).sum(axis=0) - np.diff(lower, axis=1).sum(axis=0)
    folded = np.maximum(folded, 0.0)
    return Powers(count, float(folded[0]), folded[1:], spectrum.comparator**2)


def draw(powers: Powers, rng: np.random.Generator) -> Draw:
    """One sequence: a frozen Gaussian offset, each harmonic with Gaussian cosine and sine parts, and the
    comparator's own part drawn afresh at every decision."""
    k = np.arange(powers.count)
    j = np.arange(1, powers.harmonics.size + 1)
    phase = 2 * math.pi * np.outer(j, k) / powers.count
    frozen = float(rng.standard_normal() * math.sqrt(powers.frozen))
    cosine, sine = rng.standard_normal(j.size), rng.standard_normal(j.size)
    amplitude = np.sqrt(powers.harmonics)
    values = frozen + (amplitude * cosine) @ np.cos(phase) + (amplitude * sine) @ np.sin(phase)
    values = values + rng.standard_normal(powers.count) * math.sqrt(powers.comparator)
    return Draw(values, frozen, powers.sigma)


def generator(seed, name: str) -> np.random.Generator:
    """A generator fixed by the sample's seed (None for nominal devices) and a name, so that each trim of
    a sample has its own draw and a rerun repeats it."""
    if seed is not None and (not isinstance(seed, int) or seed < 0):
        raise ValueError(f"a seed must be a whole number, not negative, not {seed!r}")
    key = f"{'nominal' if seed is None else f'sample {seed}'}, {name}"
    return np.random.default_rng(np.random.SeedSequence(list(key.encode())))


def pwl_lines(instants, values) -> list:
    """A PWL source's value with one point at each deciding instant and straight lines between."""
    instants, values = np.asarray(instants, float), np.asarray(values, float)
    if instants.size == 0 or instants.size != values.size:
        raise ValueError("a PWL needs one value at each instant")
    if np.any(np.diff(instants) <= 0) or instants[0] <= 0:
        raise ValueError("the instants must be positive and rise")
    return ["+ " + " ".join(f"{t:.9e} {v:.6e}" for t, v in zip(instants[i:i + 4], values[i:i + 4]))
            for i in range(0, instants.size, 4)]


def noisy_top(text: str, instants, values) -> str:
    """The top level with the comparator's lpp input on its own net, joined to the core's lpp through a PWL
    source that carries the noise."""
    source = [f"* noise at the comparator's deciding edges through the trim, one point an edge",
              f"{SOURCE} {NOISY_NET} lpp pwl(", *pwl_lines(instants, values), "+ )"]
    return splice(text, "bakdet", COMPARATOR_INPUT, source)


def trim_header(text: str, supply: float, temperature: float) -> str:
    """The sign-off header at the trim condition: its temperature and supply lines rewritten, every other
    line, the seed and the models kept, so that a run on it draws the same mismatch."""
    replacements = {r"^\.temp[ \t]+\S+[ \t]*$": f".temp {temperature:g}",
                    r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$": f".param vdd={supply:g}"}
    for pattern, line in replacements.items():
        found = re.findall(pattern, text, re.M | re.I)
        if len(found) != 1:
            raise MeasurementError(f"the header holds {len(found)} lines like '{line}', not one")
        text = re.sub(pattern, line, text, flags=re.M | re.I)
    return text
