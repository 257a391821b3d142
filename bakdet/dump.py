"""Figures of the dump: what of a symbol it leaves, and where the next symbol's first pulse starts.
measure.dump_pulses reads when it shorts the outputs."""

import numpy as np

from .measure import MeasurementError
from .stimulus import PULSE_HALF_WIDTH


def state_left(time, voltages: dict, pulses, bits, edges) -> dict:
    """What each dump leaves of a symbol, for each voltage by name: the difference between symbols of ones and
    symbols of zeros that follow zeros at the dump's end, over that difference at its start. pulses holds the
    (edge, start, end) rows of measure.dump_pulses and edges the deciding edge of each of bits."""
    pulses = np.asarray(pulses, float)
    if pulses.ndim != 2 or pulses.shape[1] != 3 or not len(pulses):
        raise MeasurementError("no dump pulses to read the state left from")
    edges = np.asarray(edges, float)
    if edges.size != len(bits) or edges.size < 2:
        raise MeasurementError(f"{len(bits)} bits against {edges.size} deciding edges")
    tolerance = np.min(np.diff(edges)) / 4
    ones, zeros = [], []
    for k, edge in enumerate(edges):
        match = np.nonzero(np.abs(pulses[:, 0] - edge) < tolerance)[0]
        if match.size != 1:
            raise MeasurementError(f"{match.size} dump pulses at the deciding edge at {edge:.4g} s")
        if bits[k]:
            ones.append(pulses[match[0]])
        elif k and not bits[k - 1]:
            zeros.append(pulses[match[0]])
    if not ones or not zeros:
        raise MeasurementError(f"{len(ones)} dumps after ones and {len(zeros)} after settled zeros: no state to compare")
    ones, zeros = np.array(ones), np.array(zeros)
    left = {}
    for name, voltage in voltages.items():
        held = np.mean(np.interp(ones[:, 1], time, voltage)) - np.mean(np.interp(zeros[:, 1], time, voltage))
        kept = np.mean(np.interp(ones[:, 2], time, voltage)) - np.mean(np.interp(zeros[:, 2], time, voltage))
        if held == 0:
            raise MeasurementError(f"{name} holds no difference between ones and zeros when the dump starts")
        left[name] = float(kept / held)
    return left


def first_pulse_start(period: float, pulses_per_symbol: int, edge_after_last_pulse: float, sigma: float) -> float:
    """Time from a deciding edge to the start of the next symbol's first pulse, where the benches' pulse begins."""
    slot = period / pulses_per_symbol
    start = slot - edge_after_last_pulse - PULSE_HALF_WIDTH * sigma
    if start <= 0:
        raise MeasurementError(f"the next pulse would start {start:.3g} s after the deciding edge")
    return start


def residue(levels, bits) -> float:
    """What a one leaves at the next deciding edge, as a fraction of the one's own level: the mean level of
    zeros after a one less that of zeros after a zero, over the mean level of ones less that of zeros after
    a zero. levels are read at the deciding edge of each of bits."""
    if len(levels) != len(bits):
        raise MeasurementError(f"{len(levels)} levels against {len(bits)} bits")
    after_one = [level for k, level in enumerate(levels) if k and not bits[k] and bits[k - 1]]
    after_zero = [level for k, level in enumerate(levels) if k and not bits[k] and not bits[k - 1]]
    ones = [level for level, bit in zip(levels, bits) if bit]
    if not after_one or not after_zero or not ones:
        raise MeasurementError("the stream lacks a zero after a one, a zero after a zero or a one")
    rest = float(np.mean(after_zero))
    signal = float(np.mean(ones)) - rest
    if signal <= 0:
        raise MeasurementError(f"the ones sit {1e3 * signal:.3g} mV from the zeros, no level to compare")
    return (float(np.mean(after_one)) - rest) / signal


def worst(left: dict) -> tuple:
    """The voltage whose dump leaves the most of a symbol, with what it leaves, by magnitude."""
    if not left:
        raise MeasurementError("no state left to compare")
    if any(not np.isfinite(value) for value in left.values()):
        raise MeasurementError(f"a state left is not a number ({left})")
    name = max(left, key=lambda key: abs(left[key]))
    return name, left[name]
