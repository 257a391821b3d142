import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from bakdet import dump, measure, stimulus

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("ber_bench", ROOT / "benches" / "ber.py")
ber = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ber)

PERIOD = 1 / 60e6
BITS = [0, 0, 1, 0, 0, 1, 1, 0]


def stream(kept_by_one=0.02, start=1.0e-9, end=2.0e-9):
    """A low-pass output that holds 0.1 V after each one and 0 after each zero until the dump's start, and keeps
    kept_by_one of it from the dump's end, with the dump's rows."""
    edges = PERIOD * (1 + np.arange(len(BITS)))
    time = np.arange(0, edges[-1] + PERIOD, 5e-12)
    voltage = np.zeros(time.size)
    for edge, bit in zip(edges, BITS):
        held = 0.1 * bit
        voltage[(time >= edge - PERIOD / 2) & (time < edge + start)] = held
        ramp = (time >= edge + start) & (time < edge + end)
        voltage[ramp] = held * (1 - (1 - kept_by_one) * (time[ramp] - edge - start) / (end - start))
        voltage[(time >= edge + end) & (time < edge + PERIOD / 2)] = held * kept_by_one
    rows = np.array([(edge, edge + start, edge + end) for edge in edges])
    return time, voltage, rows, edges


def test_state_left_reads_the_fraction_kept_at_the_end():
    time, voltage, rows, edges = stream(0.02)
    left = dump.state_left(time, {"lp": voltage}, rows, BITS, edges)
    assert left["lp"] == pytest.approx(0.02, abs=1e-3)
    time, voltage, rows, edges = stream(0.04)
    assert dump.state_left(time, {"lp": voltage}, rows, BITS, edges)["lp"] == pytest.approx(0.04, abs=1e-3)


def test_state_left_with_start_and_end_swapped_reads_the_inverse():
    time, voltage, rows, edges = stream(0.02)
    swapped = rows[:, [0, 2, 1]]
    assert dump.state_left(time, {"lp": voltage}, swapped, BITS, edges)["lp"] == pytest.approx(50, rel=0.05)


def test_state_left_needs_ones_settled_zeros_and_a_pulse_at_each_edge():
    time, voltage, rows, edges = stream()
    with pytest.raises(measure.MeasurementError):
        dump.state_left(time, {"lp": voltage}, rows, [1] * len(BITS), edges)
    with pytest.raises(measure.MeasurementError):
        dump.state_left(time, {"lp": voltage}, rows[1:], BITS, edges)
    with pytest.raises(measure.MeasurementError):
        dump.state_left(time, {"lp": voltage}, rows, BITS[:-1], edges)
    with pytest.raises(measure.MeasurementError):
        dump.state_left(time, {"lp": np.zeros(time.size)}, rows, BITS, edges)


def test_the_worst_state_left_is_the_largest_magnitude_in_either_order():
    assert dump.worst({"lp": 0.01, "plate_a": -0.03}) == ("plate_a", -0.03)
    assert dump.worst({"plate_a": -0.03, "lp": 0.01}) == ("plate_a", -0.03)
    assert dump.worst({"lp": 0.03, "plate_a": 0.01}) == ("lp", 0.03)
    with pytest.raises(measure.MeasurementError):
        dump.worst({})
    with pytest.raises(measure.MeasurementError):
        dump.worst({"lp": float("nan")})


def test_the_first_pulse_starts_a_slot_after_the_last_less_the_edge_and_half_a_pulse():
    mode = stimulus.FAST_DUMP
    start = dump.first_pulse_start(mode.period, mode.pulses_per_symbol, 1.0e-9, stimulus.SIGMA)
    assert start == pytest.approx(mode.period / 4 - 1.0e-9 - 5.5 * stimulus.SIGMA)
    assert start == pytest.approx(2.677e-9, abs=2e-12)
    with pytest.raises(measure.MeasurementError):
        dump.first_pulse_start(mode.period, 16, 3.5e-9, stimulus.SIGMA)


def test_the_residue_is_the_zeros_lift_after_a_one_over_the_ones_level():
    bits = [0, 1, 0, 0, 1, 1, 0, 0]
    levels = [-0.02, 0.08, -0.011, -0.02, 0.08, 0.08, -0.011, -0.02]
    assert dump.residue(levels, bits) == pytest.approx(0.09)
    lifted = [level + 0.009 if k and not bits[k] and bits[k - 1] else level for k, level in enumerate(levels)]
    assert dump.residue(lifted, bits) == pytest.approx(0.18)


def test_a_residue_needs_matching_levels_and_every_kind_of_symbol():
    with pytest.raises(measure.MeasurementError):
        dump.residue([0.1, 0.0], [1, 0, 0])
    with pytest.raises(measure.MeasurementError):
        dump.residue([0.0, 0.0, 0.0], [0, 0, 0])
    with pytest.raises(measure.MeasurementError):
        dump.residue([0.0, -0.1, 0.0, 0.0], [0, 1, 0, 0])


def test_the_slow_plates_are_named_as_in_the_netlist_that_runs():
    extracted = "X38 lpp xlpamp_slowa sky130_fd_pr__cap_mim_m3_1 l=14.3 w=14.3\n"
    assert ber.plate_signals(extracted) == ["v(xdut.xcore.xlpamp_slowa)", "v(xdut.xcore.xlpamp_slowb_plate)"]
    schematic = (ROOT / "spice" / "lpamp.spice").read_text()
    assert ber.plate_signals(schematic) == ["v(xdut.xcore.xlpamp.slowa)", "v(xdut.xcore.xlpamp.slowb_plate)"]
