import math
import re
from pathlib import Path

import numpy as np
import pytest

from bakdet import detector, measure, noise, stimulus, trim_noise
from bakdet.splice import SpliceError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 60e6
COUNT = 45
LOW = 60.0
HIGH = 5e9


def spectrum(density, low=LOW, high=HIGH, comparator=0.0, points=20):
    frequency = np.logspace(math.log10(low), math.log10(high), int(points * math.log10(high / low)) + 1)
    return trim_noise.Spectrum(frequency, density(frequency), low, high, comparator)


def white(level):
    return lambda frequency: np.full(frequency.size, level)


def flicker(power_at_one_hertz):
    return lambda frequency: np.sqrt(power_at_one_hertz / frequency)


def draws(source, count=COUNT, times=2000, seed=7):
    powers = trim_noise.sampled_powers(source, PERIOD, count)
    rng = np.random.default_rng(seed)
    return powers, [trim_noise.draw(powers, rng) for _ in range(times)]


# the sampled powers

def test_cumulative_power_agrees_with_the_band_integral():
    source = spectrum(lambda f: 1e-7 * np.sqrt(1 + 5e6 / f) / np.sqrt(1 + (f / 30e6)**2))
    points = np.array([100.0, 1e4, 3.3e6, 2e9])
    expected = [noise.band_power(source.frequency, source.density, LOW, point) for point in points]
    assert trim_noise.cumulative_power(source.frequency, source.density, points) == pytest.approx(expected, rel=1e-9)


def test_white_noise_gives_its_variance_per_decision():
    level = 60e-9
    powers, drawn = draws(spectrum(white(level)))
    variance = level**2 * (HIGH - LOW)
    assert powers.sigma**2 == pytest.approx(variance, rel=1e-3)
    values = np.concatenate([d.values for d in drawn])
    assert np.mean(values**2) == pytest.approx(variance, rel=0.03)


def test_white_noise_folds_flat_into_every_harmonic():
    level = 60e-9
    powers = trim_noise.sampled_powers(spectrum(white(level)), PERIOD, COUNT)
    share = level**2 * (HIGH - LOW) * 2 / COUNT
    assert powers.harmonics.size == COUNT // 2
    assert powers.harmonics[1:] == pytest.approx(np.full(COUNT // 2 - 1, share), rel=0.01)
    assert powers.harmonics[0] == pytest.approx(share / 2, rel=0.01)
    assert powers.frozen == pytest.approx(share, rel=0.01)


def test_flicker_below_half_the_rate_splits_at_one_cycle_a_sequence():
    coefficient = 1e-9
    high = 0.4 / PERIOD
    fundamental = 1 / (COUNT * PERIOD)
    powers, drawn = draws(spectrum(flicker(coefficient), high=high), times=4000)
    assert powers.frozen == pytest.approx(coefficient * math.log(fundamental / LOW), rel=1e-6)
    assert np.sum(powers.harmonics) == pytest.approx(coefficient * math.log(high / fundamental), rel=1e-6)
    frozen = np.array([d.frozen for d in drawn])
    assert np.std(frozen) == pytest.approx(math.sqrt(powers.frozen), rel=0.05)
    moving = np.concatenate([d.values - d.frozen for d in drawn])
    assert np.mean(moving**2) == pytest.approx(np.sum(powers.harmonics), rel=0.05)


def test_folding_keeps_the_power_of_the_whole_band():
    coefficient = 1e-9
    powers = trim_noise.sampled_powers(spectrum(flicker(coefficient)), PERIOD, COUNT)
    assert powers.sigma**2 == pytest.approx(coefficient * math.log(HIGH / LOW), rel=2e-3)
    assert powers.frozen > coefficient * math.log(1 / (COUNT * PERIOD) / LOW)


def test_comparator_part_is_independent_from_decision_to_decision():
    powers, drawn = draws(spectrum(white(0.0), comparator=2e-3), times=500)
    values = np.array([d.values for d in drawn])
    assert np.mean(values**2) == pytest.approx(4e-6, rel=0.03)
    correlation = np.mean(values[:, 1:] * values[:, :-1]) / np.mean(values**2)
    assert abs(correlation) < 0.05
    assert powers.sigma == pytest.approx(2e-3)


def test_a_doubled_density_doubles_the_noise():
    one = spectrum(lambda f: 1e-7 * np.sqrt(1 + 5e6 / f), comparator=0.4e-3)
    two = trim_noise.Spectrum(one.frequency, 2 * one.density, LOW, HIGH, 0.8e-3)
    first = trim_noise.draw(trim_noise.sampled_powers(one, PERIOD, COUNT), trim_noise.generator(3, "trim noise fast"))
    second = trim_noise.draw(trim_noise.sampled_powers(two, PERIOD, COUNT), trim_noise.generator(3, "trim noise fast"))
    assert second.values == pytest.approx(2 * first.values, rel=1e-9)
    assert second.sigma == pytest.approx(2 * first.sigma, rel=1e-9)
    assert second.rms == pytest.approx(2 * first.rms, rel=1e-9)


def test_the_same_seed_repeats_and_another_differs():
    powers = trim_noise.sampled_powers(spectrum(white(60e-9)), PERIOD, COUNT)

    def values(seed, name):
        return trim_noise.draw(powers, trim_noise.generator(seed, name)).values

    assert np.array_equal(values(5, "trim noise fast"), values(5, "trim noise fast"))
    assert not np.allclose(values(5, "trim noise fast"), values(6, "trim noise fast"))
    assert not np.allclose(values(5, "trim noise fast"), values(5, "trim noise slow"))
    assert not np.allclose(values(None, "trim noise fast"), values(0, "trim noise fast"))


def test_a_bad_seed_fails():
    with pytest.raises(ValueError):
        trim_noise.generator(-1, "trim noise fast")


@pytest.mark.parametrize("change", [
    {"low": 10.0},
    {"high": 6e9},
    {"density": None},
    {"frequency": "falling"},
    {"comparator": float("nan")},
])
def test_a_garbled_spectrum_fails(change):
    source = spectrum(white(60e-9))
    fields = {"frequency": source.frequency, "density": source.density, "low": LOW, "high": HIGH, "comparator": 0.0}
    fields.update(change)
    if change.get("density", 0) is None:
        fields["density"] = -source.density
    if change.get("frequency") == "falling":
        fields["frequency"] = source.frequency[::-1]
    with pytest.raises(measure.MeasurementError):
        trim_noise.sampled_powers(trim_noise.Spectrum(**fields), PERIOD, COUNT)


@pytest.mark.parametrize("name", ["ngspice_noise_truncated.dat", "ngspice_header_only.dat", "missing.dat"])
def test_a_missing_or_garbled_spectrum_file_fails(name):
    with pytest.raises(measure.MeasurementError):
        frequency, spectra = noise.read_spectra(CASES / name)
        trim_noise.sampled_powers(trim_noise.Spectrum(frequency, spectra["onoise_spectrum"], 100, 1e9, 0.0),
                                  PERIOD, COUNT)


def test_a_spectrum_file_short_of_the_band_fails():
    frequency, spectra = noise.read_spectra(CASES / "ngspice_noise_short_band.dat")
    with pytest.raises(measure.MeasurementError, match="covers"):
        trim_noise.sampled_powers(trim_noise.Spectrum(frequency, spectra["onoise_spectrum"], LOW, HIGH, 0.0),
                                  PERIOD, COUNT)


def test_a_sequence_too_long_for_the_band_fails():
    with pytest.raises(measure.MeasurementError, match="longer"):
        trim_noise.sampled_powers(spectrum(white(60e-9)), PERIOD, 2_000_000)


# the source at the deciding edges

def pwl_points(lines):
    numbers = [float(word) for line in lines for word in line.lstrip("+ ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_the_pwl_points_sit_on_the_deciding_edges():
    instants = detector.deciding_edges(PERIOD, COUNT * PERIOD)
    assert instants == pytest.approx(PERIOD * np.arange(1, COUNT + 1), rel=1e-12)
    values = np.linspace(-3e-3, 3e-3, COUNT)
    times, levels = pwl_points(trim_noise.pwl_lines(instants, values))
    assert times == pytest.approx(instants, rel=1e-9)
    assert levels == pytest.approx(values, rel=1e-6, abs=1e-12)


def test_the_deciding_edges_are_the_clock_edges_of_the_trim_deck():
    conditions = detector.Conditions(Path("header.spice"), Path("cells.spice"), Path("."), 1.8, 27.0)
    deck = detector.Detector(conditions, stimulus.FAST).deck("trim", 1.8, 27.0, 64, "trim.rf", 45 * PERIOD,
                                                              "trim.dat", logic=True)
    clock = re.search(r"^Vclk clk_source 0 pulse\(0 \S+ (\S+) (\S+)p (\S+)p \S+ (\S+)\)$", deck, re.M)
    delay, rise, period = float(clock[1]), float(clock[2]) * 1e-12, float(clock[4])
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert delay + rise / 2 == pytest.approx(PERIOD, rel=1e-6)


@pytest.mark.parametrize("instants, values", [([], []), ([1e-9, 2e-9], [0.0]), ([2e-9, 1e-9], [0.0, 0.0]),
                                              ([0.0, 1e-9], [0.0, 0.0])])
def test_a_pwl_without_rising_instants_fails(instants, values):
    with pytest.raises(ValueError):
        trim_noise.pwl_lines(instants, values)


def test_a_run_that_is_not_whole_periods_fails():
    with pytest.raises(ValueError):
        detector.deciding_edges(PERIOD, 44.5 * PERIOD)


def test_the_noisy_top_level_moves_only_the_comparator_input():
    text = (ROOT / "spice" / "bakdet.spice").read_text()
    instants = detector.deciding_edges(PERIOD, 6 * PERIOD)
    spliced = trim_noise.noisy_top(text, instants, np.arange(6) * 1e-3)
    comparator = [line for line in spliced.splitlines() if line.lower().startswith("xcomp")]
    assert comparator == ["Xcomp vdd vss lpp_noisy lpn clk sleep vbn eq dump dump_pulse dout clk_logic bakdet_comparator"]
    core = [line for line in spliced.splitlines() if line.lower().startswith("xcore")]
    assert core[0].split()[13:15] == ["lpp", "lpn"]
    source = spliced.index("Vtrim_noise lpp_noisy lpp pwl(")
    assert spliced.index(".subckt bakdet") < source < spliced.index(".ends bakdet")
    lines = spliced[source:].splitlines()[1:]
    times, levels = pwl_points(lines[:lines.index("+ )")])
    assert times == pytest.approx(instants, rel=1e-9)
    assert levels == pytest.approx(np.arange(6) * 1e-3, abs=1e-12)


def test_a_top_level_without_the_comparator_line_fails():
    text = (ROOT / "spice" / "bakdet.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.lower().startswith("xcomp"))
    with pytest.raises(SpliceError, match="matches 0 lines"):
        trim_noise.noisy_top(without, [PERIOD], [0.0])


def test_the_noise_read_back_must_be_the_draw():
    time = np.linspace(0, 4 * PERIOD, 401)
    drawn = np.array([1e-3, -2e-3, 0.5e-3, 0.0])
    instants = PERIOD * np.arange(1, 5)
    waves = {"time": time, "v(xdut.lpp)": np.full(time.size, 0.9),
             detector.NOISY_INPUT: 0.9 + np.interp(time, instants, drawn)}
    detector.check_noise(waves, instants, drawn)
    with pytest.raises(measure.MeasurementError, match="from its draw"):
        detector.check_noise(waves, instants, -drawn)


# the header at the trim condition

HEADER = "* ff_hot\n.option seed=4\n.include models.spice\n.temp 85\n.param vdd=1.98\n"


def test_the_trim_header_keeps_the_seed_and_moves_temperature_and_supply():
    text = trim_noise.trim_header(HEADER, 1.8, 27.0)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".option seed=4\n" in text and ".include models.spice\n" in text
    assert "85" not in text and "1.98" not in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 85\n", ""), HEADER + ".temp 85\n",
                                    HEADER.replace(".param vdd=1.98\n", "")])
def test_a_header_without_one_temperature_and_supply_line_fails(header):
    with pytest.raises(measure.MeasurementError):
        trim_noise.trim_header(header, 1.8, 27.0)
