"""Measurements that the benches make on ngspice output: pole, trim code, offset, errors, settling."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A measurement that can't be made from what the simulation left."""


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_figures(text: str, names) -> dict:
    """Figures printed as 'name = number'; every name asked for must be there, and a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_table(path, columns: int, rows: int = 2) -> np.ndarray:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: a scale and columns - 1 vectors,
    in at least the given number of rows."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) - 1 < rows:
        raise MeasurementError(f"{path} holds {max(len(lines) - 1, 0)} rows of data, fewer than {rows}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise MeasurementError(f"{path}: expected {columns} columns, found {data.shape[-1] if data.ndim == 2 else 'ragged rows'}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    return data


def pole_frequency(frequency, magnitude) -> float:
    """The -3 dB frequency of a low-pass response, against its value at the lowest frequency."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(magnitude, float))
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise MeasurementError("a pole needs at least three points of frequency and magnitude")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    if magnitude[0] <= 0:
        raise MeasurementError("the response is zero at the lowest frequency")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise MeasurementError(f"the response never falls 3 dB below its value at {frequency[0]:.3g} Hz")
    k = below[0]
    if k == 0:
        raise MeasurementError("the response is already 3 dB down at the first point")
    # interpolate in log frequency and dB
    f1, f2 = math.log(frequency[k - 1]), math.log(frequency[k])
    m1, m2 = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    goal = 20 * math.log10(target)
    return math.exp(f1 + (goal - m1) * (f2 - f1) / (m2 - m1))


def window_mean(time, value, start: float, stop: float) -> float:
    """Time-weighted mean of a waveform sampled at uneven steps."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if stop <= start:
        raise MeasurementError("an averaging window must end after it starts")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def find_flip(probe, low: int = 0, high: int = 127, limit: int = 12) -> tuple:
    """The trim code from the comparator's decisions, taken with the half step applied.

    probe(code) returns (decision, output) with the gate difference half a step above the code: the
    comparator's bit (1 or 0) and the low-pass output. The output falls as the code rises, so the trim
    code is the lowest code that decides 0, or high where every code below it decides 1. The outputs
    only aim the first probes; the decisions alone fix the code. Returns (code, probes by code)."""
    seen = {}

    def at(code):
        if code not in seen:
            if len(seen) >= limit:
                raise MeasurementError(f"trim search needed more than {limit} probes")
            decision, output = probe(code)
            if decision not in (0, 1):
                raise MeasurementError(f"code {code} gave no decision ({decision!r})")
            seen[code] = (int(decision), float(output))
        return seen[code]

    # lo decides 1 (or lies below the range), hi decides 0 (or is the top code)
    lo, hi = low - 1, high

    def take(code):
        nonlocal lo, hi
        decision = at(code)[0]
        if decision and code >= hi or not decision and code <= lo:
            raise MeasurementError(f"decisions are not monotonic in the code near {code}")
        if decision:
            lo = max(lo, code)
        else:
            hi = min(hi, code)

    # secant from two probes near mid-scale, then the pair around its nearest code
    middle = (low + high) // 2
    take(middle)
    take(middle + 4)
    (_, first), (_, second) = seen[middle], seen[middle + 4]
    if second >= first:
        raise MeasurementError(f"output does not fall as the code rises ({first:.4g} at {middle}, {second:.4g} at {middle + 4})")
    crossing = middle + 0.5 - first * 4 / (second - first)
    guess = min(max(int(round(crossing)), low), high)
    for code in (guess - 1, guess):
        if low <= code < high and code not in seen:
            take(code)

    # more secant steps through the two outputs nearest zero, while they land inside the bracket
    for _ in range(3):
        if hi - lo <= 1:
            break
        (c1, (_, y1)), (c2, (_, y2)) = sorted(seen.items(), key=lambda item: abs(item[1][1]))[:2]
        if y1 == y2:
            break
        guess = int(round(c1 + 0.5 - y1 * (c2 - c1) / (y2 - y1)))
        fresh = [code for code in (guess - 1, guess) if lo < code < hi and code not in seen]
        if not fresh:
            break
        for code in fresh:
            take(code)

    while hi - lo > 1:
        take((lo + hi) // 2)
    return hi, seen


def null_position(outputs: dict) -> float:
    """The position (2 code + half_step) at which the low-pass output crosses zero, from the outputs of probed
    positions. Interpolates between the two neighbouring positions on either side of the zero, or
    extrapolates from the two positions nearest it."""
    if len(outputs) < 2:
        raise MeasurementError("the analog null needs at least two probed positions")
    positions = sorted(outputs)
    values = [outputs[p] for p in positions]
    pair = None
    for k in range(len(positions) - 1):
        if (values[k] >= 0) != (values[k + 1] >= 0):
            pair = (k, k + 1)
            break
    if pair is None:
        nearest = sorted(range(len(positions)), key=lambda k: abs(values[k]))[:2]
        pair = tuple(sorted(nearest))
    (p1, p2), (y1, y2) = (positions[pair[0]], positions[pair[1]]), (values[pair[0]], values[pair[1]])
    if y1 == y2:
        raise MeasurementError(f"positions {p1} and {p2} give no slope")
    return p1 + (0 - y1) * (p2 - p1) / (y2 - y1)


def null_point(codes, outputs, gate_shifts, extrapolate: bool = False) -> float:
    """The gate shift at which the output crosses zero, interpolated between two codes that bracket it,
    or extrapolated past the end of the range where asked."""
    (c1, c2), (y1, y2), (g1, g2) = codes, outputs, gate_shifts
    if c1 == c2 or y1 == y2:
        raise MeasurementError(f"codes {c1} and {c2} give no slope ({y1:.4g}, {y2:.4g})")
    if not extrapolate and (y1 >= 0) == (y2 >= 0) and y1 != 0 and y2 != 0:
        raise MeasurementError(f"codes {c1} and {c2} do not bracket the zero ({y1:.4g}, {y2:.4g})")
    return g1 + (0 - y1) * (g2 - g1) / (y2 - y1)


def decisions(time, dout, instants, supply: float) -> list:
    """The bit read on dout at each instant: 1, 0, or None where it sits between 20% and 80% of the supply."""
    time, dout = np.asarray(time, float), np.asarray(dout, float)
    if time.size < 2 or min(instants) < time[0] or max(instants) > time[-1]:
        raise MeasurementError("dout does not cover every decision instant")
    read = []
    for level in np.interp(instants, time, dout):
        read.append(1 if level > 0.8 * supply else 0 if level < 0.2 * supply else None)
    return read


def majority(decided) -> int:
    """The bit that most of an odd number of reads gave; a read that is neither 1 nor 0 fails."""
    if not decided or len(decided) % 2 == 0:
        raise MeasurementError(f"a majority needs an odd number of reads, not {len(decided)}")
    if any(bit not in (0, 1) for bit in decided):
        raise MeasurementError(f"dout was not decided in every read ({decided})")
    return int(2 * sum(decided) > len(decided))


def count_errors(expected, decided) -> int:
    """Symbols decided wrongly or not decided at all."""
    if len(expected) != len(decided) or not expected:
        raise MeasurementError(f"{len(expected)} symbols sent against {len(decided)} decided")
    return sum(1 for want, got in zip(expected, decided) if got is None or got != want)


def settling_time(time, value, start: float, final: float, band: float) -> float:
    """Time from start until the waveform last leaves final +- band."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    after = time >= start
    if not np.any(after):
        raise MeasurementError(f"the waveform ends before {start:.4g} s")
    t, v = time[after], value[after]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise MeasurementError("the waveform is still outside its band at the end of the run")
    # interpolate the crossing back into the band
    edge = final + math.copysign(band, v[k] - final)
    crossing = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return float(crossing - start)


def settling_against_later(time, value, start: float, shift: float, horizon: float, band: float,
                           jitter: float = 0.0) -> float:
    """Time from start until the waveform last differs by more than band from itself one shift later.

    Comparing each instant with the same clock phase later leaves out a ripple that repeats every shift,
    such as a clock's kick. On a kick's steep edge a few picoseconds between the two time grids already
    look like millivolts, so each instant may match the later wave anywhere within +- jitter.
    The waveform must cover start + horizon + shift + jitter."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if shift <= 0 or horizon <= 0 or jitter < 0:
        raise MeasurementError("shift and horizon must be positive, and jitter not negative")
    if time.size < 2 or time[0] > start or time[-1] < start + horizon + shift + jitter:
        raise MeasurementError(f"the waveform does not cover {start:.4g} to {start + horizon + shift:.4g} s")
    inside = (time >= start) & (time <= start + horizon)
    t = time[inside]
    candidates = np.array([value[inside] - np.interp(t + shift + offset, time, value)
                           for offset in np.linspace(-jitter, jitter, 9 if jitter else 1)])
    error = candidates[np.abs(candidates).argmin(axis=0), np.arange(t.size)]
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise MeasurementError("the waveform has not settled by the end of the horizon")
    edge = math.copysign(band, error[k])
    crossing = t[k] + (edge - error[k]) * (t[k + 1] - t[k]) / (error[k + 1] - error[k])
    return float(crossing - start)


def phase_margin(frequency, loop_gain) -> tuple:
    """Unity-gain frequency and phase margin in degrees of a complex loop gain T(f), for a loop that
    is stable when T is positive at low frequency (negative feedback already in the sign of T)."""
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    if frequency.size < 3 or frequency.size != loop_gain.size:
        raise MeasurementError("a loop gain needs at least three points of frequency and gain")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")
    if loop_gain[0].real <= 0:
        raise MeasurementError("the loop gain is not positive at low frequency, so the feedback is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError(f"the loop gain is still above 1 at {frequency[-1]:.3g} Hz")
    k = below[0]
    # interpolate the crossing in log frequency and dB, and the phase linearly there
    f1, f2 = math.log(frequency[k - 1]), math.log(frequency[k])
    m1, m2 = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    share = m1 / (m1 - m2)
    crossing = math.exp(f1 + share * (f2 - f1))
    phase = np.unwrap(np.angle(loop_gain))
    at_crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossing, 180.0 + math.degrees(at_crossing)


def double_injection(voltage_ratio, current_ratio) -> np.ndarray:
    """Loop gain from Middlebrook's voltage and current injection ratios, T = (Tv Ti - 1)/(Tv + Ti + 2),
    exact whatever the impedances on either side of the break."""
    tv, ti = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasurementError("the two injection runs must cover the same frequencies")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) == 0):
        raise MeasurementError("the injection ratios give no loop gain (Tv + Ti + 2 = 0)")
    return (tv * ti - 1) / denominator


def worst_on_resistance(conductances: dict) -> tuple:
    """The switch with the highest on-resistance, from the small-signal drain conductances of its NMOS
    and PMOS taken at the operating point where it is on: (name, ohms)."""
    if not conductances:
        raise MeasurementError("no switch conductances to read")
    worst = None
    for name, (nmos, pmos) in conductances.items():
        if not (math.isfinite(nmos) and math.isfinite(pmos)) or nmos < 0 or pmos < 0 or nmos + pmos <= 0:
            raise MeasurementError(f"switch {name}: conductances {nmos:.3g} and {pmos:.3g} S are not an on switch")
        resistance = 1 / (nmos + pmos)
        if worst is None or resistance > worst[1]:
            worst = (name, resistance)
    return worst


def crossings(time, value, level: float, direction: int = 0) -> np.ndarray:
    """Instants at which a waveform crosses level, interpolated between samples: rising (direction 1),
    falling (-1) or both (0)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise MeasurementError("a crossing needs at least two points of time and value")
    above = value > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        k = k[above[k + 1] == (direction > 0)]
    share = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + share * (time[k + 1] - time[k])


def clock_to_output(time, clock, data, level: float, period: float) -> tuple:
    """Smallest and largest delay from a rising clock edge to a change of data, each change taken from the
    latest rising edge before it. A change with no rising edge within one period before it fails."""
    edges = crossings(time, clock, level, 1)
    changes = crossings(time, data, level)
    if edges.size == 0 or changes.size == 0:
        raise MeasurementError(f"{edges.size} rising clock edges and {changes.size} changes of data: no delay to read")
    latest = np.searchsorted(edges, changes, side="right") - 1
    if np.any(latest < 0):
        raise MeasurementError(f"data changes at {changes[latest < 0][0]:.4g} s, before the first rising clock edge")
    delays = changes - edges[latest]
    if np.any(delays > period):
        raise MeasurementError(f"data changes {delays.max():.4g} s after a rising clock edge, more than a period")
    return float(delays.min()), float(delays.max())


@dataclass(frozen=True)
class DumpTiming:
    """Earliest and latest start and end of the dump pulse, in seconds after the rising clock edge before it,
    over a number of edges."""
    edges: int
    earliest_start: float
    latest_start: float
    earliest_end: float
    latest_end: float


def dump_pulses(time, clock, dump, supply: float) -> np.ndarray:
    """The dump pulse after each rising clock edge that the waveforms hold, as rows of (edge, start, end), the dump line high while its
    switches conduct; both cross at half the supply. Each edge needs one pulse that ends before the next edge,
    or before the end of the waveforms after the last edge."""
    time, clock, dump = (np.asarray(values, float) for values in (time, clock, dump))
    if dump.size != time.size:
        raise MeasurementError("the dump line needs a value at each point of time")
    level = supply / 2
    edges = crossings(time, clock, level, 1)
    if edges.size == 0:
        raise MeasurementError("the clock has no rising edge")
    rises, falls = crossings(time, dump, level, 1), crossings(time, dump, level, -1)

    rows = []
    for k, edge in enumerate(edges):
        following = edges[k + 1] if k + 1 < edges.size else time[-1]
        if np.interp(edge, time, dump) > level:
            raise MeasurementError(f"the dump line is high at the rising clock edge at {edge:.4g} s")
        mine = rises[(rises > edge) & (rises < following)]
        if mine.size != 1:
            raise MeasurementError(f"{mine.size} dump pulses start between the rising clock edge at {edge:.4g} s "
                                   f"and {following:.4g} s, not one")
        end = falls[falls > mine[0]]
        if end.size == 0 or end[0] >= following:
            raise MeasurementError(f"the dump pulse that starts at {mine[0]:.4g} s does not end before "
                                   f"{following:.4g} s")
        rows.append((edge, mine[0], end[0]))
    return np.array(rows)


def dump_timing(time, clock, dump, supply: float) -> DumpTiming:
    """Earliest and latest start and end of the dump pulses of dump_pulses, after their edges."""
    rows = dump_pulses(time, clock, dump, supply)
    starts, ends = rows[:, 1] - rows[:, 0], rows[:, 2] - rows[:, 0]
    return DumpTiming(len(rows), float(starts.min()), float(starts.max()), float(ends.min()), float(ends.max()))
