"""Noise at the comparator input from ngspice's .noise spectra: band integrals, contributors by device, the comparator's share."""

import math
import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError, read_table

BOLTZMANN = 1.380649e-23

# elements inside the kit's subcircuits, summed into the instance that holds them
PRIMITIVE = re.compile(r"^(msky130_fd_pr__\w+|rbody|rhead)$")
COLUMN = re.compile(r"^onoise(?:\.|_)(\w)\.(.+)$")


def read_spectra(path) -> tuple:
    """Frequencies and every output noise density (V/rtHz) of a noise1 plot written by wrdata with
    wr_singlescale and wr_vecnames, keyed by vector name."""
    if not Path(path).exists():
        raise MeasurementError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    if len(names) < 2 or names[0] != "frequency":
        raise MeasurementError(f"{path}: no frequency column in the header")
    table = read_table(path, len(names), rows=3)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    if np.any(table[:, 1:] < 0):
        raise MeasurementError(f"{path}: a noise density is negative")
    return frequency, {name: table[:, column] for column, name in enumerate(names) if column > 0}


def band_power(frequency, density, low: float, high: float) -> float:
    """Integral of density squared from low to high, taking the power as a power law of frequency
    between neighbouring points, which is exact for white, 1/f and one-pole roll-off segments."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasurementError("a spectrum needs at least two points of frequency and density")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    if not 0 < low < high:
        raise MeasurementError(f"the band {low:.4g} to {high:.4g} Hz is empty or not positive")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                               f"not the band {low:.4g} to {high:.4g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("a noise density is negative or not finite")
    power = density**2
    total = 0.0
    for k in range(frequency.size - 1):
        f1, f2, p1, p2 = frequency[k], frequency[k + 1], power[k], power[k + 1]
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        if p1 == 0 or p2 == 0:
            # a zero density gives no power law, so take the segment as linear
            slope = (p2 - p1) / (f2 - f1)
            total += (p1 - slope * f1) * (stop - start) + slope * (stop**2 - start**2) / 2
            continue
        # scaled to the segment's first point, so steep segments of tiny densities don't overflow
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(stop / start)
        else:
            total += p1 * f1 * ((stop / f1)**(exponent + 1) - (start / f1)**(exponent + 1)) / (exponent + 1)
    if not math.isfinite(total):
        raise MeasurementError("the band integral is not finite")
    return total


def band_rms(frequency, density, low: float, high: float) -> float:
    return math.sqrt(band_power(frequency, density, low, high))


def device_spectra(spectra: dict) -> dict:
    """Noise density of each netlist instance, from ngspice's per-device vectors.

    A device's vector holds the sum of its own sources (a MOSFET's .id and .1overf, a resistor's
    _thermal), so only the device totals are taken, and the elements of one kit subcircuit (a
    res_high_po's body and heads) are summed in power into the instance that holds them."""
    paths = {}
    for name, density in spectra.items():
        match = COLUMN.match(name)
        if match:
            paths[(match[1], match[2])] = density
    totals = {}
    for (kind, path), density in paths.items():
        if any((kind, path.rsplit(separator, 1)[0]) in paths for separator in "._" if separator in path):
            continue
        parts = path.split(".")
        if len(parts) > 1 and PRIMITIVE.match(parts[-1]):
            parts = parts[:-1]
        instance = ".".join(parts)
        totals[instance] = totals.get(instance, 0.0) + np.asarray(density, float)**2
    if not totals:
        raise MeasurementError("no per-device noise vectors; run .noise with a points-per-summary count")
    return {instance: np.sqrt(power) for instance, power in totals.items()}


def contributors(frequency, devices: dict, low: float, high: float) -> list:
    """(instance, band power) for every device, largest first; equal powers keep name order."""
    powers = [(name, band_power(frequency, density, low, high)) for name, density in devices.items()]
    return sorted(powers, key=lambda item: (-item[1], item[0]))


def check_sum(parts: list, total_power: float, tolerance: float = 0.02) -> None:
    """The device powers must add up to the total; a device the reader missed shows here."""
    summed = sum(power for _, power in parts)
    if total_power <= 0:
        raise MeasurementError("the total noise power is not positive")
    if abs(summed / total_power - 1) > tolerance:
        raise MeasurementError(f"the devices add up to {100 * summed / total_power:.1f}% of the total noise power")


def strongarm_input_noise(capacitance: float, integration_gain: float, temperature_c: float,
                          gamma: float = 1.0) -> float:
    """rms noise at a StrongARM's input from its pair's channel noise, integrated on the capacitance
    of each integrating node until the integration gain gm*T/C is reached: 4 gamma k T/(C G)."""
    if capacitance <= 0 or integration_gain <= 0 or gamma <= 0:
        raise MeasurementError("capacitance, integration gain and gamma must be positive")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise MeasurementError(f"{temperature_c} C is below absolute zero")
    return math.sqrt(4 * gamma * BOLTZMANN * kelvin / (capacitance * integration_gain))


def root_sum_square(*values: float) -> float:
    if any(value < 0 or not math.isfinite(value) for value in values):
        raise MeasurementError(f"rms parts must be finite and not negative: {values}")
    return math.sqrt(sum(value**2 for value in values))
