import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bakdet import measure, noise, stimulus
from bakdet.model import MEMORY, Model, ModelError, golden_minimum, hurting_offset, one_pole, tail, two_pole

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def read_figures(name: str) -> dict:
    """Lines of 'name = value' as the bench prints them, values left as text."""
    figures = {}
    for line in (CASES / name).read_text().splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            figures[key.strip()] = value.strip()
    return figures


@pytest.fixture
def model():
    return Model.from_figures(read_figures("model_figures_tt.txt"))


@pytest.fixture
def cold():
    return Model.from_figures(read_figures("model_figures_ss_cold.txt"))


def burst(time, start, stop):
    return ((time >= start) & (time < stop)).astype(float)


def two_pole_step(t, first, second):
    """Step response of two one-pole stages of unit DC gain, poles in Hz."""
    t = np.maximum(t, 0)
    a, b = 1 / (2 * math.pi * first), 1 / (2 * math.pi * second)
    return 1 - (a * np.exp(-t / a) - b * np.exp(-t / b)) / (a - b)


# responses

def test_one_pole_burst_against_the_closed_form():
    time = np.arange(0, 100e-9, 5e-12)
    tau = 1 / (2 * math.pi * 30e6)
    response = one_pole(time, burst(time, 10e-9, 30e-9), 30e6)
    expected = np.where(time < 10e-9, 0, 1 - np.exp(-(time - 10e-9) / tau))
    after = time >= 30e-9
    expected[after] = (1 - math.exp(-20e-9 / tau)) * np.exp(-(time[after] - 30e-9) / tau)
    assert np.abs(response - expected).max() < 2e-3


def test_one_pole_is_exact_for_a_ramp_on_a_coarse_grid():
    time = np.linspace(0, 50e-9, 11)
    tau = 1 / (2 * math.pi * 10e6)
    expected = time - tau * (1 - np.exp(-time / tau))
    assert one_pole(time, time, 10e6) == pytest.approx(expected, rel=1e-9, abs=1e-20)


def test_two_pole_burst_against_the_closed_form():
    time = np.arange(0, 120e-9, 5e-12)
    response = two_pole(time, burst(time, 10e-9, 30e-9), 400e6, 28e6)
    expected = two_pole_step(time - 10e-9, 400e6, 28e6) - two_pole_step(time - 30e-9, 400e6, 28e6)
    assert np.abs(response - expected).max() < 2e-3
    # a squarer pole of half the frequency moves the crest by more than the tolerance
    halved = two_pole(time, burst(time, 10e-9, 30e-9), 200e6, 28e6)
    assert np.abs(halved - expected).max() > 1e-2


def test_the_model_takes_the_pole_of_the_mode_it_is_asked_for(model):
    time = np.arange(0, 200e-9, 5e-12)
    source = burst(time, 10e-9, 30e-9)
    for pole, frequency in (("fast", 28.3e6), ("slow", 7.08e6)):
        expected = 66.2 * (two_pole_step(time - 10e-9, 410e6, frequency) - two_pole_step(time - 30e-9, 410e6, frequency))
        assert model.low_pass(time, source, pole) - model.offset == pytest.approx(expected, abs=0.15)
    assert model.offset == pytest.approx(-0.03e-3)


def test_a_settled_symbol_carries_conversion_times_mean_square(model):
    # 16 pulses at the fast pole's symbol rate, after many symbols of ones, read at the end of one
    mode = stimulus.Mode("fast", 60e6, 16, 5)
    time = np.arange(0, 12 * mode.period, 5e-12)
    train = stimulus.pulse_train(time, [1] * 12, mode, 0.0, 0.3)
    settled = (model.low_pass(time, train, "fast") - model.offset)[-1]
    ripple = 2 * math.pi * 28.3e6 * mode.period / 16 / 2
    assert settled == pytest.approx(66.2 * stimulus.mean_square(0.3, mode), rel=ripple)


# decision

@pytest.mark.parametrize("x, probability", [(3.090, 1e-3), (4.753, 1e-6), (0.0, 0.5)])
def test_gaussian_tail(x, probability):
    assert tail(x) == pytest.approx(probability, rel=0.01)


@pytest.mark.parametrize("offsets", [(-4e-3, 9e-3), (9e-3, -4e-3)])
def test_the_offset_that_hurts_in_either_order(offsets):
    assert hurting_offset(1, offsets) == -4e-3
    assert hurting_offset(0, offsets) == 9e-3
    with pytest.raises(ModelError):
        hurting_offset(2, offsets)


def test_case_errors_against_their_margins(model):
    own, first, second, third = model.symbol_response(4, "fast")
    amplitude, sigma, threshold, offset = 0.3, 3.633e-3, 5 * 7.1e-3, 10e-3
    errors = model.case_errors(amplitude, 4, "fast")
    assert len(errors) == 2**(MEMORY + 1)
    assert errors[0, 0, 0, 1] == pytest.approx(tail((amplitude**2 * own - offset - threshold) / sigma), rel=1e-9)
    assert errors[1, 1, 1, 1] == pytest.approx(
        tail((amplitude**2 * (own + first + second + third) - offset - threshold) / sigma), rel=1e-9)
    assert errors[0, 0, 0, 0] == pytest.approx(tail((threshold - offset) / sigma), rel=1e-9)
    assert errors[1, 0, 1, 0] == pytest.approx(tail((threshold - offset - amplitude**2 * (first + third)) / sigma),
                                               rel=1e-9)

    # each symbol further back hurts a zero less and helps a one less
    assert errors[0, 0, 1, 0] > errors[0, 1, 0, 0] > errors[1, 0, 0, 0] > errors[0, 0, 0, 0]
    assert errors[0, 0, 0, 1] > errors[1, 0, 0, 1] > errors[0, 1, 0, 1] > errors[0, 0, 1, 1]
    assert model.error_rate(amplitude, 4, "fast") == pytest.approx(sum(errors.values()) / 16)


@pytest.mark.parametrize("pole", ["fast", "slow"])
def test_the_zero_after_one_one_carries_two_symbols_of_residue(cold, pole):
    pulses = {"fast": 4, "slow": 16}[pole]
    mode = stimulus.Mode(pole, stimulus.MODES[pole].symbol_rate, pulses, 5)
    time = np.arange(0, 3 * mode.period + 5e-12, 5e-12)
    train = stimulus.pulse_train(time, [1, 1, 0], mode, 0.0, 0.4)
    simulated = (cold.low_pass(time, train, pole) - cold.offset)[-1]
    assert cold.level(0.4, [1, 1, 0], pulses, pole) == pytest.approx(simulated, abs=5e-6)

    # one symbol of memory would miss 0.6 mV (fast) and 0.9 mV (slow) two symbols back
    own, first, second, _ = cold.symbol_response(pulses, pole)
    assert simulated - 0.4**2 * first == pytest.approx({"fast": 0.60e-3, "slow": 0.92e-3}[pole], abs=0.02e-3)
    assert cold.level(0.4, [0, 1, 1, 0], pulses, pole) == cold.level(0.4, [1, 1, 0], pulses, pole)


def test_bits_further_back_than_the_memory_are_left_out(model):
    assert model.level(0.3, [1, 0, 0, 0, 1], 4, "fast") == model.level(0.3, [0, 0, 0, 1], 4, "fast")
    with pytest.raises(ModelError, match="bits"):
        model.level(0.3, [1, 2], 4, "fast")
    with pytest.raises(ModelError, match="bits"):
        model.level(0.3, [], 4, "fast")


def test_a_residue_longer_than_the_memory_fails():
    figures = read_figures("model_figures_tt.txt")
    figures["fast_pole_mhz"] = "3"
    with pytest.raises(ModelError, match="residue"):
        Model.from_figures(figures).error_rate(0.3, 4, "fast")


def test_slow_pole_needs_more_pulses(model):
    assert model.sensitivity(1e-6, 4, "slow") > model.sensitivity(1e-6, 4, "fast")
    assert model.sensitivity(1e-6, 16, "slow") < model.sensitivity(1e-6, 4, "slow")


@pytest.mark.parametrize("rate, pulses, pole", [(1e-3, 4, "fast"), (1e-6, 4, "fast"), (1e-3, 16, "slow"),
                                                (1e-6, 16, "slow"), (1e-6, 1, "fast")])
def test_both_edges_of_the_window_invert_the_error_rate(model, rate, pulses, pole):
    window = model.window(rate, pulses, pole)
    assert window.low < window.lowest_at < window.high
    for edge in (window.low, window.high):
        assert model.error_rate(edge, pulses, pole) == pytest.approx(rate, rel=1e-3)
    assert model.error_rate(0.99 * window.low, pulses, pole) > rate
    assert model.error_rate(1.01 * window.high, pulses, pole) > rate
    assert model.sensitivity(rate, pulses, pole) == window.low


def test_more_residue_closes_the_window_below_400_mvpp():
    figures = read_figures("model_figures_tt.txt")
    assert Model.from_figures(figures).window(1e-6, 4, "fast").high > 0.5

    # the specification's lowest fast pole leaves more of each one in the next symbol
    figures["fast_pole_mhz"] = "21"
    model = Model.from_figures(figures)
    window = model.window(1e-6, 4, "fast")
    assert 0.34 < window.low < window.high < 0.4
    assert model.error_rate(window.high, 4, "fast") == pytest.approx(1e-6, rel=1e-3)
    assert model.error_rate(0.4, 4, "fast") > 1e-6
    errors = model.case_errors(0.4, 4, "fast")
    assert max(errors, key=errors.get) == (1, 1, 1, 0)


def test_a_window_narrower_than_the_grid_is_found(cold):
    grid, rates, lowest, at = cold.scan(4, "fast")
    target = 1.02 * lowest
    assert rates.min() > 1.03 * lowest
    window = cold.window(target, 4, "fast")
    assert window.low < at < window.high < window.low * (grid[1] / grid[0])
    for edge in (window.low, window.high):
        assert cold.error_rate(edge, 4, "fast") == pytest.approx(target, rel=1e-3)
    with pytest.raises(ModelError, match="lowest rate is"):
        cold.window(0.98 * lowest, 4, "fast")


@pytest.mark.parametrize("minimum", [0.12, 0.65])
def test_golden_minimum_near_either_end(minimum):
    assert golden_minimum(lambda x: abs(x - minimum) + 1e-3, 0.1, 0.7) == pytest.approx(minimum, rel=1e-9)


class Shaped(Model):
    """A model whose error rate is a given function of amplitude."""

    shape = None

    def error_rate(self, amplitude_pp, pulses, pole, dump=False):
        return self.shape(amplitude_pp)


def test_two_windows_fail():
    model = Shaped.from_figures(read_figures("model_figures_tt.txt"))
    model.shape = lambda amplitude: 1e-4 if 0.1 < amplitude < 0.2 or 0.5 < amplitude < 0.6 else 0.1
    with pytest.raises(ModelError, match="more than one window"):
        model.window(1e-3, 4, "fast")


def test_a_window_open_at_the_highest_amplitude_has_no_upper_edge():
    model = Shaped.from_figures(read_figures("model_figures_tt.txt"))
    model.shape = lambda amplitude: 0.1 if amplitude < 0.3 else 1e-4
    window = model.window(1e-3, 4, "fast")
    assert window.low == pytest.approx(0.3, rel=1e-6) and window.high is None


def test_an_unreachable_rate_fails(model):
    with pytest.raises(ModelError, match="reaches"):
        model.sensitivity(1e-30, 4, "fast")


@pytest.mark.parametrize("pulses, pole", [(0, "fast"), (2.5, "fast"), (True, "fast"), (4, "medium")])
def test_bad_symbols_fail(model, pulses, pole):
    with pytest.raises(ModelError):
        model.error_rate(0.4, pulses, pole)


# dump mode

def test_recovery_after_the_dump_against_a_hand_value(model):
    # 1 - exp(-2 pi 28.3 MHz (16.667 - 2) ns) and 1 - exp(-2 pi 7.08 MHz (62.5 - 2) ns)
    assert model.recovery("fast") == pytest.approx(0.92633, abs=1e-4)
    assert model.recovery("slow") == pytest.approx(0.93222, abs=1e-4)
    assert model.decision_threshold("fast", dump=True) == pytest.approx(4.5 * 7.1e-3 * 0.92633, rel=1e-4)
    assert model.decision_threshold("slow", dump=True) == pytest.approx(4.5 * 7.1e-3 * 0.93222, rel=1e-4)
    assert model.decision_threshold("fast") == model.threshold == pytest.approx(5 * 7.1e-3)
    with pytest.raises(ModelError, match="pole"):
        model.recovery("medium")


def test_each_dump_rate_takes_its_own_threshold_steps():
    figures = read_figures("model_figures_tt.txt")
    figures["fast_dump_threshold_steps"] = "3.5"
    model = Model.from_figures(figures)
    assert model.decision_threshold("fast", dump=True) == pytest.approx(3.5 * 7.1e-3 * 0.92633, rel=1e-4)
    assert model.decision_threshold("slow", dump=True) == pytest.approx(4.5 * 7.1e-3 * 0.93222, rel=1e-4)


def test_a_zero_in_dump_mode_starts_from_rest(model):
    for pulses, pole in ((4, "fast"), (16, "slow")):
        own, = model.symbol_response(pulses, pole, dump=True)
        assert model.level(0.4, [1, 1, 1, 0], pulses, pole, dump=True) == 0.0
        assert model.level(0.4, [0], pulses, pole, dump=True) == 0.0
        assert model.level(0.4, [1, 0, 1, 1], pulses, pole, dump=True) == pytest.approx(0.16 * own, rel=1e-12)
        assert model.level(0.4, [0, 0, 0, 1], pulses, pole, dump=True) == pytest.approx(0.16 * own, rel=1e-12)


@pytest.mark.parametrize("pole", ["fast", "slow"])
def test_a_dump_one_is_a_lone_one_read_its_pulse_delay_before_the_end_of_its_symbol(model, pole):
    dumping = stimulus.DUMP_MODES[pole]
    plain = stimulus.MODES[pole]
    time = np.arange(0, 2 * plain.period, 2e-12)
    train = stimulus.pulse_train(time, [1, 0], plain, 0.0, 0.4)
    lone = model.low_pass(time, train, pole) - model.offset
    instant = plain.period - dumping.pulse_delay
    expected = float(np.interp(instant, time, lone))
    level = model.level(0.4, [1], plain.pulses_per_symbol, pole, dump=True)
    assert level == pytest.approx(expected, rel=1e-4)

    # read at the end of the symbol it would be more than 1% away
    assert abs(model.level(0.4, [1], plain.pulses_per_symbol, pole) - level) > 0.01 * level


def test_case_errors_in_dump_mode_against_their_margins(cold):
    own, = cold.symbol_response(4, "fast", dump=True)
    r = cold.recovery("fast")
    amplitude, sigma, threshold, offset = 0.3, 2.60474e-3, 4.5 * 5.3388e-3 * r, 10e-3
    errors = cold.case_errors(amplitude, 4, "fast", dump=True)
    assert set(errors) == {(0,), (1,)}
    assert errors[1, ] == pytest.approx(tail((amplitude**2 * own - offset - threshold) / sigma), rel=1e-9)
    assert errors[0, ] == pytest.approx(tail((threshold - offset) / sigma), rel=1e-9)
    assert cold.error_rate(amplitude, 4, "fast", dump=True) == pytest.approx((errors[0, ] + errors[1, ]) / 2)


@pytest.mark.parametrize("pulses, pole", [(4, "fast"), (16, "slow")])
def test_a_dump_window_has_no_upper_edge(model, pulses, pole):
    window = model.window(1e-6, pulses, pole, dump=True)
    assert window.high is None
    assert model.error_rate(window.low, pulses, pole, dump=True) == pytest.approx(1e-6, rel=1e-3)
    assert model.error_rate(0.99 * window.low, pulses, pole, dump=True) > 1e-6
    assert model.error_rate(2.0, pulses, pole, dump=True) < 1e-6
    assert model.sensitivity(1e-6, pulses, pole, dump=True) == window.low
    # the lower threshold and no residue against a zero
    assert window.low < model.sensitivity(1e-6, pulses, pole)


def test_a_dump_that_takes_part_of_the_first_pulse_fails():
    figures = read_figures("model_figures_tt.txt")
    figures["dump_end_ns"] = "2.6"
    Model.from_figures(figures)
    figures["dump_end_ns"] = "3.0"
    with pytest.raises(ModelError, match="first pulse it must leave by 2.9"):
        Model.from_figures(figures)


# noise

def test_noise_through_two_poles_against_the_closed_form():
    frequency = np.logspace(0, 11, 11 * 40 + 1)
    white, first, second = 0.5e-6, 28e6, 410e6
    density = white / np.sqrt((1 + (frequency / first)**2) * (1 + (frequency / second)**2))
    low, high = 60.0, 5e9

    def primitive(f):
        return math.atan(f / first) / first - math.atan(f / second) / second

    expected = white**2 * first**2 * second**2 / (second**2 - first**2) * (primitive(high) - primitive(low))
    assert noise.band_power(frequency, density, low, high) == pytest.approx(expected, rel=0.005)
    assert noise.band_rms(frequency, density, low, high) == pytest.approx(white * math.sqrt(math.pi / 2 * first * second / (first + second)), rel=0.02)


# parameters

def test_the_figures_of_a_run_build_the_model(model):
    assert model.conversion == 66.2
    assert model.poles == {"fast": 28.3e6, "slow": 7.08e6}
    assert model.threshold == pytest.approx(35.5e-3)
    assert model.noise["slow"] == pytest.approx(2.858e-3)


def test_a_threshold_may_hold_a_half_step():
    figures = read_figures("model_figures_tt.txt")
    figures["threshold_steps"] = "5.5"
    assert Model.from_figures(figures).threshold == pytest.approx(5.5 * 7.1e-3)


def test_a_missing_parameter_fails():
    with pytest.raises(ModelError, match="slow_pole_mhz"):
        Model.from_figures(read_figures("model_figures_missing.txt"))
    for name in ("dump_end_ns", "slow_dump_threshold_steps"):
        figures = read_figures("model_figures_tt.txt")
        del figures[name]
        with pytest.raises(ModelError, match=f"needs {name}"):
            Model.from_figures(figures)


def test_a_garbled_parameter_fails():
    with pytest.raises(ModelError, match="fast_pole_mhz"):
        Model.from_figures(read_figures("model_figures_garbled.txt"))


@pytest.mark.parametrize("name, value", [("squarer_pole_mhz", "-410"), ("fast_noise_uv", "nan"),
                                         ("threshold_steps", "4.3"), ("conversion_v_per_v2", "0"),
                                         ("step_mv", None), ("dump_end_ns", "-1"), ("dump_end_ns", "2 ns"),
                                         ("dump_end_ns", None), ("fast_dump_threshold_steps", "4.2"),
                                         ("slow_dump_threshold_steps", "inf")])
def test_values_that_are_not_believable_fail(name, value):
    figures = read_figures("model_figures_tt.txt")
    figures[name] = value
    with pytest.raises(ModelError, match=name):
        Model.from_figures(figures)


# measurements of the bench

def test_the_bench_gives_both_edges_and_says_where_a_window_ends_below_400_mvpp(cold, model):
    figures, lines = bench.sensitivity_figures(cold)
    window = cold.window(1e-6, 4, "fast")
    assert figures["fast_1e6_mvpp"] == pytest.approx(1e3 * window.low)
    assert figures["fast_1e6_high_mvpp"] == pytest.approx(1e3 * window.high)
    assert figures["fast_1e6_mvpp"] < figures["fast_1e6_high_mvpp"] < 400
    assert figures["fast_400mv_rate"] == pytest.approx(cold.error_rate(0.4, 4, "fast"))
    assert figures["slow_400mv_rate"] == pytest.approx(cold.error_rate(0.4, 16, "slow"))
    assert figures["fast_400mv_rate"] > 1e-6 and figures["slow_400mv_rate"] > 1e-6
    assert sorted(line.split()[0] for line in lines if "ends below 400 mVpp" in line) == ["fast", "slow"]
    # at 4.5 steps the fast dump's zeros sit 4.65 sigma inside the offset's bound, short of 1e-6
    assert len(figures) == 10 + 5
    assert any(line.startswith("fast_dump_1e6_mvpp not reached") for line in lines)

    # in dump mode each window is open at the top, at the dump's own threshold
    dump = cold.window(1e-6, 16, "slow", dump=True)
    assert figures["slow_dump_1e6_mvpp"] == pytest.approx(1e3 * dump.low)
    assert "slow_dump_1e6_high_mvpp" not in figures and "fast_dump_1e3_high_mvpp" not in figures
    assert figures["fast_dump_400mv_rate"] == pytest.approx(cold.error_rate(0.4, 4, "fast", dump=True))
    assert sorted(line.split()[0] for line in lines if "not reached" in line) == [
        "fast_dump_1e3_high_mvpp", "fast_dump_1e6_mvpp", "slow_dump_1e3_high_mvpp", "slow_dump_1e6_high_mvpp"]

    figures, lines = bench.sensitivity_figures(model)
    assert figures["fast_1e6_high_mvpp"] > 400 and figures["fast_400mv_rate"] < 1e-6
    assert all(line.split()[0].split("_")[1] == "dump" for line in lines) and len(lines) == 4


def test_the_bench_says_where_a_window_is_closed_or_open():
    noisy = read_figures("model_figures_tt.txt")
    noisy["fast_noise_uv"] = "20000"
    figures, lines = bench.sensitivity_figures(Model.from_figures(noisy))
    assert "fast_1e6_mvpp" not in figures and "fast_1e6_high_mvpp" not in figures
    assert any(line.startswith("fast_1e6_mvpp not reached: ") for line in lines)
    assert "fast_400mv_rate" in figures

    model = Shaped.from_figures(read_figures("model_figures_tt.txt"))
    model.shape = lambda amplitude: 0.1 if amplitude < 0.3 else 1e-7
    figures, lines = bench.sensitivity_figures(model)
    assert figures["slow_1e6_mvpp"] == pytest.approx(300, rel=1e-6) and "slow_1e6_high_mvpp" not in figures
    assert any(line.startswith("slow_1e6_high_mvpp not reached: the rate holds up to 2000 mVpp") for line in lines)


def clock_ripple(time):
    return 2e-3 * np.sin(2 * math.pi * 60e6 * time) + 1.5e-3


def test_tone_conversion_from_a_synthetic_run():
    time = np.arange(0, 150e-9, 20e-12)
    tau = 1 / (2 * math.pi * 25e6)
    rise = np.where(time > 50e-9, 1 - np.exp(-(time - 50e-9) / tau), 0)
    mean_square = 0.185**2 / 2
    quiet_time = np.linspace(0, time[-1], 4001)
    tone = clock_ripple(time) + 40 * mean_square * rise
    model_response = mean_square * rise
    conversion = bench.tone_conversion(time, tone, quiet_time, clock_ripple(quiet_time), time, model_response,
                                       (60e-9, 62e-9))
    assert conversion == pytest.approx(40, rel=1e-3)


def test_a_tone_that_lowers_the_output_fails():
    time = np.arange(0, 100e-9, 20e-12)
    with pytest.raises(measure.MeasurementError, match="lowers"):
        bench.tone_conversion(time, -0.01 * (time > 20e-9), time, np.zeros(time.size), time, np.ones(time.size),
                              (60e-9, 62e-9))


def test_peak_above_quiet_from_a_synthetic_run():
    time = np.arange(0, 200e-9, 20e-12)
    bump = 0.08 * np.exp(-((time - 120e-9) / 10e-9)**2)
    quiet_time = np.linspace(0, time[-1], 5001)
    peak = bench.peak_above_quiet(time, clock_ripple(time) + bump, quiet_time, clock_ripple(quiet_time), 90e-9, 190e-9)
    assert peak == pytest.approx(0.08, rel=1e-3)


def test_peak_at_the_window_edge_or_below_quiet_fails():
    time = np.arange(0, 200e-9, 20e-12)
    rising = 0.05 * time / 200e-9
    with pytest.raises(measure.MeasurementError, match="edge"):
        bench.peak_above_quiet(time, rising, time, np.zeros(time.size), 90e-9, 150e-9)
    with pytest.raises(measure.MeasurementError, match="never rises"):
        bench.peak_above_quiet(time, -0.01 - rising, time, np.zeros(time.size), 90e-9, 150e-9)
    with pytest.raises(measure.MeasurementError, match="cover"):
        bench.peak_above_quiet(time, rising, time[:100], np.zeros(100), 90e-9, 150e-9)


@pytest.mark.parametrize("model_peak, transistor_peak, percent", [(0.088, 0.080, 10.0), (0.072, 0.080, 10.0),
                                                                  (0.080, 0.088, 100 / 11)])
def test_agreement_is_absolute_against_the_transistors(model_peak, transistor_peak, percent):
    assert bench.agreement(model_peak, transistor_peak) == pytest.approx(percent)


def test_agreement_needs_a_positive_transistor_peak():
    with pytest.raises(measure.MeasurementError):
        bench.agreement(0.08, 0.0)


EXTRACTED = """* bakdet_core, extracted by Magic
.subckt bakdet_core vdd vss inp inn vgsq vgrep vgp vbn sleep slow eq lpp lpn
X3 sq xsquarer_gsqp xsquarer_ssq vss sky130_fd_pr__nfet_01v8 ad=3.9 pd=24.65 as=3.9 ps=24.65 w=12 l=0.18
X7 sq eqb rp vdd sky130_fd_pr__pfet_01v8 ad=0.68 pd=4.68 as=0.68 ps=4.68 w=2 l=0.15
X8 xlpamp_tail sq lpp vss sky130_fd_pr__nfet_01v8 ad=2.925 pd=18.65 as=1.62 ps=9.36 w=9 l=1
X12 xsquarer_ssq xsquarer_gsqn sq vss sky130_fd_pr__nfet_01v8 ad=3.9 pd=24.65 as=3.9 ps=24.65 w=12 l=0.18
X20 rp net_27_87_13_5 xsquarer_srp vss sky130_fd_pr__nfet_01v8 ad=3.9 pd=24.65 as=3.9 ps=24.65 w=12 l=0.18
X21 rp net_40_87_13_5 xsquarer_srp vss sky130_fd_pr__nfet_01v8 ad=3.9 pd=24.65 as=3.9 ps=24.65 w=12 l=0.18
X30 sq eqi rp vss sky130_fd_pr__nfet_01v8 ad=0.65 pd=4.65 as=0.65 ps=4.65 w=2 l=0.35
X31 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.62 pd=9.36 as=0 ps=0 w=9 l=1
.ends
"""


def test_gate_nodes_of_the_extracted_core():
    assert bench.gate_nodes(EXTRACTED) == ("xdut.xcore.xsquarer_gsqn", "xdut.xcore.net_27_87_13_5")


def test_gate_nodes_of_the_schematic_core():
    text = "\n".join((ROOT / "spice" / name).read_text() for name in ("squarer.spice", "lpamp.spice", "core.spice"))
    assert bench.gate_nodes(text) == ("xdut.xcore.xsquarer.gsqn", "xdut.xcore.xsquarer.grepa")


def dump_run(late_edge=None):
    """A stand-in for the detector's transient in dump mode: the deck's clock, rising at each period, and a dump
    from 0.8 to 2.1 ns after each edge, from 0.8 to 2.4 ns after the edge at late_edge periods."""

    def run(self, name, supply, temperature, code, stop, bits=None, amplitude_pp=0.0, half_step=False,
            signals=None):
        assert self.mode == stimulus.FAST_DUMP and not bits and signals == bench.DUMP_SIGNALS
        period = self.mode.period
        time = np.arange(0, stop, 5e-12)
        phase = time % period
        clock = supply * np.clip(np.minimum(phase / 50e-12 + 0.5, (period / 2 - phase) / 50e-12 + 0.5), 0, 1)
        edges = np.floor(time / period)
        end = np.where(edges == late_edge, 2.4e-9, 2.1e-9)
        dump = supply * ((phase > 0.8e-9) & (phase < end) & (edges >= 1))
        # the core's dump_gate is low while the switches conduct
        return {"time": time, "v(clk)": clock, "v(xdut.xcore.dump_gate)": supply - dump}

    return run


def test_the_dump_run_reads_six_edges_after_the_release(monkeypatch, tmp_path):
    conditions = bench.Conditions(tmp_path / "header", tmp_path / "netlist", tmp_path, 1.62, -20.0)
    monkeypatch.setattr(bench.Detector, "run", dump_run())
    figures = bench.dump_figures(conditions, 64, False)
    assert figures == {"dump_start_ns": pytest.approx(0.8, abs=0.01), "dump_end_ns": pytest.approx(2.1, abs=0.01)}

    # the edges of the first two symbols are left out, and the last one counts
    monkeypatch.setattr(bench.Detector, "run", dump_run(late_edge=2))
    assert bench.dump_figures(conditions, 64, False)["dump_end_ns"] == pytest.approx(2.1, abs=0.01)
    monkeypatch.setattr(bench.Detector, "run", dump_run(late_edge=8))
    assert bench.dump_figures(conditions, 64, False)["dump_end_ns"] == pytest.approx(2.4, abs=0.01)


def test_a_netlist_without_two_gates_a_side_fails():
    lines = [line for line in EXTRACTED.splitlines() if not line.startswith("X21")]
    with pytest.raises(measure.MeasurementError, match="not two of each"):
        bench.gate_nodes("\n".join(lines))
    with pytest.raises(measure.MeasurementError, match="no bakdet_core"):
        bench.gate_nodes(EXTRACTED.replace("bakdet_core", "other_core"))


def test_tone_sources_in_ngspice_follow_the_tone(tmp_path):
    start, stop = 5e-9, 15e-9
    deck = tmp_path / "tone.sp"
    deck.write_text("tone sources\n" + bench.tone_sources(start, stop, 0.185, "rfp", "rfn")
                    + "Rp rfp 0 1k\nRn rfn 0 1k\n.control\nset wr_singlescale\n"
                    + f"tran 1p {stop + 2e-9:.6e} 0 0.5n\nwrdata tone.dat v(rfp) v(rfn)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    data = np.loadtxt(tmp_path / "tone.dat")
    time, differential = data[:, 0], data[:, 1] - data[:, 2]
    assert np.abs(differential - bench.tone_wave(time, start, stop, 0.185)).max() < 2e-3
    held = (time > start + 1e-9) & (time < stop - 1e-9)
    assert np.mean(differential[held]**2) == pytest.approx(0.185**2 / 2, rel=0.02)


def test_input_drive_feeds_both_inputs_from_one_source():
    text = "title\nVref vref_source 0 1.2\nRinp inp 0 50\nRinn inn 0 50\nXdut vdd 0 inp inn bakdet\n.end\n"
    driven = bench.input_drive(text).splitlines()
    assert driven[2:5] == ["Vrf rf 0 0", "Rinp inp rf 50", "Rinn inn rf 50"]
    with pytest.raises(measure.MeasurementError, match="Rinn"):
        bench.input_drive(text.replace("Rinn inn 0 50\n", ""))
