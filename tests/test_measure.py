import math

import numpy as np
import pytest

from bakdet import measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# pole

def one_pole(frequency, pole):
    return 1 / np.sqrt(1 + (frequency / pole)**2)


def test_pole_of_one_pole_response():
    frequency = np.logspace(5, 9, 201)
    assert measure.pole_frequency(frequency, 45 * one_pole(frequency, 28.4e6)) == pytest.approx(28.4e6, rel=0.01)


def test_pole_of_two_poles_is_the_lower_cascade_point():
    frequency = np.logspace(5, 10, 301)
    response = one_pole(frequency, 7.5e6) * one_pole(frequency, 500e6)
    assert measure.pole_frequency(frequency, response) == pytest.approx(7.5e6, rel=0.02)


def test_pole_from_an_ngspice_file():
    data = measure.read_table(CASES / "ngspice_ac_lowpass.dat", 2)
    assert measure.pole_frequency(data[:, 0], data[:, 1]) == pytest.approx(1e7, rel=1e-3)


def test_pole_needs_a_fall():
    frequency = np.logspace(5, 7, 50)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        measure.pole_frequency(frequency, one_pole(frequency, 1e9))


def test_pole_refuses_falling_frequencies():
    frequency = np.logspace(9, 5, 50)
    with pytest.raises(measure.MeasurementError, match="rise"):
        measure.pole_frequency(frequency, one_pole(frequency, 1e7))


@pytest.mark.parametrize("name, columns", [("ngspice_truncated.dat", 2), ("ngspice_header_only.dat", 2),
                                           ("missing.dat", 2), ("ngspice_ac_lowpass.dat", 3)])
def test_garbled_tables_fail(name, columns):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(CASES / name, columns)


# figures

def test_figures_are_read_by_name():
    assert measure.parse_figures("a = 1\nfast_mhz = 2.5e1\n", ["fast_mhz"]) == {"fast_mhz": 25.0}


def test_failed_measure_is_missing():
    with pytest.raises(measure.MeasurementError, match="fast_hz"):
        measure.parse_figures((CASES / "ngspice_failed_measure.log").read_text(), ["fast_hz", "current_ua"])


def test_empty_log_fails():
    with pytest.raises(measure.MeasurementError):
        measure.parse_figures("", ["current_ua"])


# trim code

def comparator(null, offset=0.0, step=7e-3, shape=None):
    """Probes of a detector whose output falls one step a code and crosses zero at the code null; the
    comparator decides 1 above its own offset. Each probe sits half a step above its code."""
    def probe(code):
        x = code + 0.5 - null
        output = -step * x if shape is None else shape(x)
        return int(output > offset), output
    return probe


@pytest.mark.parametrize("null, expected", [(64.3, 64), (64.7, 65), (43.6, 44), (101.6, 102), (0.2, 0), (126.6, 127)])
def test_trim_picks_the_nearest_code(null, expected):
    code, seen = measure.find_flip(comparator(null))
    assert code == expected
    assert len(seen) <= 12


def test_a_good_guess_takes_four_probes():
    code, seen = measure.find_flip(comparator(80.2))
    assert code == 80 and sorted(seen) == [63, 67, 79, 80]


def test_the_comparator_offset_moves_the_code():
    # 10.5 mV of comparator offset is 1.5 steps: the decision flips where the output crosses the offset
    assert measure.find_flip(comparator(70.2, offset=10.5e-3))[0] == 69
    assert measure.find_flip(comparator(70.2, offset=-10.5e-3))[0] == 72


@pytest.mark.parametrize("null, expected", [(90.2, 90), (36.6, 37), (120.4, 120)])
def test_trim_of_a_compressing_output(null, expected):
    # tanh compression far from the zero, as a saturating low-pass stage gives
    code, seen = measure.find_flip(comparator(null, shape=lambda x: -0.4 * math.tanh(x / 50)))
    assert code == expected
    assert len(seen) <= 6


def test_trim_saturates_at_the_ends():
    assert measure.find_flip(comparator(150))[0] == 127
    assert measure.find_flip(comparator(-20))[0] == 0


def test_trim_refuses_a_swapped_polarity():
    def swapped(code):
        return int(code > 70), 7e-3 * (code - 70)
    with pytest.raises(measure.MeasurementError, match="does not fall"):
        measure.find_flip(swapped)


def test_trim_refuses_decisions_out_of_order():
    # a decision of 0 at mid-scale against an output that crosses zero near code 80
    honest = comparator(80.2)

    def glitch(code):
        decision, output = honest(code)
        return (0 if code == 63 else decision), output
    with pytest.raises(measure.MeasurementError, match="monotonic"):
        measure.find_flip(glitch)


def test_trim_refuses_an_undecided_probe():
    with pytest.raises(measure.MeasurementError, match="no decision"):
        measure.find_flip(lambda code: (None, 0.0))


def positions_of(seen):
    """find_flip's probes, each half a step above its code, as outputs by position."""
    return {2 * code + 1: output for code, (_, output) in seen.items()}


@pytest.mark.parametrize("null", [64.3, 20.8, 0.4])
def test_null_position_of_the_probes(null):
    _, seen = measure.find_flip(comparator(null))
    assert measure.null_position(positions_of(seen)) == pytest.approx(2 * null, abs=1e-6)


def test_null_position_sees_past_a_comparator_offset():
    _, seen = measure.find_flip(comparator(70.2, offset=10.5e-3))
    assert measure.null_position(positions_of(seen)) == pytest.approx(140.4, abs=1e-6)


def test_null_position_extrapolates_past_the_probes():
    assert measure.null_position({250: 14e-3, 252: 7e-3}) == pytest.approx(254)
    assert measure.null_position({252: 7e-3, 250: 14e-3}) == pytest.approx(254)


def test_null_position_needs_two_probes_with_a_slope():
    with pytest.raises(measure.MeasurementError, match="two"):
        measure.null_position({129: 3e-3})
    with pytest.raises(measure.MeasurementError, match="slope"):
        measure.null_position({127: 3e-3, 129: 3e-3})


@pytest.mark.parametrize("reads, expected", [([1, 1, 0], 1), ([0, 1, 0], 0), ([0, 0, 0], 0), ([1, 1, 1], 1)])
def test_majority(reads, expected):
    assert measure.majority(reads) == expected


@pytest.mark.parametrize("reads", [[], [1, 0], [1, None, 1]])
def test_majority_refuses_even_or_undecided_reads(reads):
    with pytest.raises(measure.MeasurementError):
        measure.majority(reads)


def test_null_point_interpolates_in_either_order():
    assert measure.null_point((70, 71), (3e-3, -4e-3), (1.0e-3, 1.2e-3)) == pytest.approx(1.0e-3 + 0.2e-3 * 3 / 7)
    assert measure.null_point((71, 70), (-4e-3, 3e-3), (1.2e-3, 1.0e-3)) == pytest.approx(1.0e-3 + 0.2e-3 * 3 / 7)


def test_null_point_needs_a_bracket():
    with pytest.raises(measure.MeasurementError, match="bracket"):
        measure.null_point((70, 71), (3e-3, 1e-3), (1.0e-3, 1.2e-3))


# averaging

def test_window_mean_of_uneven_samples():
    time = np.array([0, 1, 1.5, 4, 10.0])
    value = 2 * time + 1
    assert measure.window_mean(time, value, 2, 6) == pytest.approx(9.0)


def test_window_mean_outside_the_run_fails():
    with pytest.raises(measure.MeasurementError, match="cover"):
        measure.window_mean([0, 1, 2], [0, 0, 0], 1, 3)


# decisions and errors

def test_errors_count_wrong_and_undecided_symbols():
    time = np.linspace(0, 10, 1001)
    dout = np.where((time > 2) & (time < 4), 1.8, 0.0)
    dout[(time > 7) & (time < 8)] = 0.9
    decided = measure.decisions(time, dout, [1, 3, 5, 7.5], 1.8)
    assert decided == [0, 1, 0, None]
    assert measure.count_errors([0, 1, 1, 0], decided) == 2
    assert measure.count_errors([1, 0, 0, 0], decided) == 3


def test_errors_need_equal_streams():
    with pytest.raises(measure.MeasurementError):
        measure.count_errors([1, 0, 1], [1, 0])
    with pytest.raises(measure.MeasurementError):
        measure.count_errors([], [])


def test_decisions_outside_the_run_fail():
    with pytest.raises(measure.MeasurementError, match="cover"):
        measure.decisions([0, 1, 2], [0, 0, 0], [1, 3], 1.8)


# settling

def test_settling_of_an_exponential():
    tau = 5e-9
    time = np.linspace(0, 200e-9, 4001)
    value = 0.028 * np.exp(-np.maximum(time - 10e-9, 0) / tau)
    settled = measure.settling_time(time, value, 10e-9, 0.0, 1e-3)
    assert settled == pytest.approx(tau * math.log(28), rel=0.01)


def test_settling_takes_the_last_exit_from_the_band():
    time = np.linspace(0, 100, 10001)
    value = np.where(time < 60, 0.0, 0.0)
    value[(time > 20) & (time < 30)] = 5e-3
    value[(time > 50) & (time < 55)] = -5e-3
    assert measure.settling_time(time, value, 10, 0.0, 1e-3) == pytest.approx(45, abs=0.02)


def test_settling_still_outside_at_the_end_fails():
    with pytest.raises(measure.MeasurementError, match="still outside"):
        measure.settling_time([0, 1, 2], [0, 0, 1], 0, 0, 1e-3)


def test_a_single_operating_point_row_is_read_when_asked():
    data = measure.read_table(CASES / "ngspice_operating_point.dat", 3, rows=1)
    assert data.shape == (1, 3)
    with pytest.raises(measure.MeasurementError, match="fewer than 2"):
        measure.read_table(CASES / "ngspice_operating_point.dat", 3)


def test_settling_against_later_ignores_a_periodic_ripple():
    tau, period = 5e-9, 16.667e-9
    time = np.linspace(0, 600e-9, 60001)
    ripple = 4e-3 * np.sin(2 * np.pi * time / period)
    value = 1.05 + ripple + 0.028 * np.exp(-np.maximum(time - 10e-9, 0) / tau)
    settled = measure.settling_against_later(time, value, 10e-9, 20 * period, 10 * period, 1e-3)
    assert settled == pytest.approx(tau * math.log(28), rel=0.02)
    # against a fixed final value the ripple keeps the wave outside 1 mV to the end
    assert measure.settling_time(time, value, 10e-9, 1.05, 1e-3) > 500e-9


def test_settling_against_later_of_a_falling_and_a_rising_wave():
    time = np.linspace(0, 100, 10001)
    falling = 0.01 * np.exp(-time / 5)
    assert measure.settling_against_later(time, falling, 0, 50, 40, 1e-3) == pytest.approx(5 * math.log(10), rel=0.01)
    assert measure.settling_against_later(time, -falling, 0, 50, 40, 1e-3) == pytest.approx(5 * math.log(10), rel=0.01)


def test_settling_against_later_needs_the_whole_span():
    with pytest.raises(measure.MeasurementError, match="cover"):
        measure.settling_against_later(np.linspace(0, 10, 11), np.zeros(11), 0, 8, 4, 1e-3)


def test_null_point_past_the_end_of_the_range():
    # two probes below the null, extrapolated to it
    shift = measure.null_point((0, 1), (-3.5e-3 - 7e-3 * 0, -3.5e-3 - 7e-3), (-64 * 0.156e-3, -63 * 0.156e-3),
                               extrapolate=True)
    assert shift == pytest.approx(-64.5 * 0.156e-3, rel=1e-6)


def kicked_wave(time, period, lag):
    """A 20 mV kick, 150 ps rising and 2 ns decaying, at every clock edge, on a settling exponential."""
    phase = np.mod(time - lag, period)
    kick = 20e-3 * np.where(phase < 150e-12, phase / 150e-12, np.exp(-(phase - 150e-12) / 2e-9))
    return 1.1 + kick + 0.028 * np.exp(-np.maximum(time - 10e-9, 0) / 5e-9)


def test_settling_against_later_forgives_a_grid_shift_on_the_kick():
    period = 16.667e-9
    # a 5 ps grid resolves the kick's edge, as ngspice's steps do there
    time = np.arange(0, 600e-9, 5e-12)
    value = kicked_wave(time, period, 0.0)
    value_late = kicked_wave(time, period, 12e-12)
    mixed = np.where(time > 300e-9, value_late, value)
    plain = measure.settling_against_later(time, mixed, 10e-9, 20 * period, 10 * period, 1e-3)
    forgiving = measure.settling_against_later(time, mixed, 10e-9, 20 * period, 10 * period, 1e-3, jitter=25e-12)
    assert plain > 100e-9
    assert forgiving == pytest.approx(5e-9 * math.log(28), rel=0.05)


def test_jitter_does_not_hide_a_slow_error():
    time = np.linspace(0, 600e-9, 60001)
    value = 1.1 + 0.028 * np.exp(-time / 20e-9)
    settled = measure.settling_against_later(time, value, 0, 333e-9, 166e-9, 1e-3, jitter=25e-12)
    assert settled == pytest.approx(20e-9 * math.log(28), rel=0.01)


# loop stability

def two_pole_loop(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    # T = 100 / ((1 + s/1 MHz)(1 + s/100 MHz)): unity at 78.6 MHz, margin 52.6 degrees
    frequency = np.logspace(4, 10, 601)
    crossing, margin = measure.phase_margin(frequency, two_pole_loop(frequency, 100, 1e6, 100e6))
    assert crossing == pytest.approx(78.6e6, rel=0.01)
    assert margin == pytest.approx(52.6, abs=0.3)


def test_phase_margin_falls_as_the_second_pole_comes_in():
    frequency = np.logspace(4, 10, 601)
    wide = measure.phase_margin(frequency, two_pole_loop(frequency, 100, 1e6, 100e6))[1]
    close = measure.phase_margin(frequency, two_pole_loop(frequency, 100, 1e6, 10e6))[1]
    assert close < 25 < 45 < wide


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(4, 10, 601)
    with pytest.raises(measure.MeasurementError, match="not negative"):
        measure.phase_margin(frequency, -two_pole_loop(frequency, 100, 1e6, 100e6))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(4, 6, 101)
    with pytest.raises(measure.MeasurementError, match="still above 1"):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1e4, 1e9, 1e10))
    with pytest.raises(measure.MeasurementError, match="not above 1"):
        measure.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e6, 1e8))


@pytest.mark.parametrize("impedance_ratio", [0.01, 0.5, 3.0])
def test_double_injection_recovers_the_loop_gain(impedance_ratio):
    # with r = Zs/Zl: Tv = T(1 + r) + r, Ti = T(1 + 1/r) + 1/r
    frequency = np.logspace(4, 10, 601)
    loop = two_pole_loop(frequency, 100, 1e6, 100e6)
    r = impedance_ratio * (1 + 1j * frequency / 300e6)
    voltage_ratio = loop * (1 + r) + r
    current_ratio = loop * (1 + 1 / r) + 1 / r
    assert np.allclose(measure.double_injection(voltage_ratio, current_ratio), loop)
    # voltage injection alone is wrong where the source impedance is not small
    if impedance_ratio >= 0.5:
        crossing = np.argmax(np.abs(loop) < 1)
        assert abs(voltage_ratio[crossing]) > 1.1


def test_double_injection_needs_matching_runs():
    with pytest.raises(measure.MeasurementError):
        measure.double_injection(np.ones(5), np.ones(4))


# switch on-resistance

def test_on_resistance_adds_the_two_devices():
    name, ohms = measure.worst_on_resistance({"a": (1e-4, 3e-4)})
    assert name == "a" and ohms == pytest.approx(2500)


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_on_resistance_picks_the_weakest_switch_in_either_order(order):
    values = {"weak": (1e-6, 2e-4), "strong": (1e-3, 1e-3)}
    name, ohms = measure.worst_on_resistance({key: values[key] for key in order})
    assert name == "weak" and ohms == pytest.approx(1 / 2.01e-4)


@pytest.mark.parametrize("bad", [{}, {"a": (0.0, 0.0)}, {"a": (float("nan"), 1e-4)}, {"a": (-1e-4, 1e-4)}])
def test_on_resistance_refuses_an_off_or_garbled_switch(bad):
    with pytest.raises(measure.MeasurementError):
        measure.worst_on_resistance(bad)


# clock to output

def clocked(delays, period=16.67e-9, step=10e-12):
    """A clock rising at each period, high for half of it, and data that changes delays[k] after edge k + 1."""
    time = np.arange(0, (len(delays) + 2) * period, step)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    clock[time < period] = 0.0
    changes = [(k + 1) * period + delay for k, delay in enumerate(delays)]
    data = 1.8 * (np.searchsorted(changes, time, side="right") % 2)
    return time, clock, data


@pytest.mark.parametrize("delays", [[0.9e-9, 1.4e-9, 1.1e-9], [1.4e-9, 0.9e-9, 1.1e-9]])
def test_clock_to_output_reads_the_smallest_and_largest_delay(delays):
    time, clock, data = clocked(delays)
    low, high = measure.clock_to_output(time, clock, data, 0.9, 16.67e-9)
    assert low == pytest.approx(0.9e-9, abs=20e-12)
    assert high == pytest.approx(1.4e-9, abs=20e-12)


def test_clock_to_output_counts_from_the_rising_edge():
    time, clock, data = clocked([10e-9, 10e-9])
    assert measure.clock_to_output(time, clock, data, 0.9, 16.67e-9)[0] == pytest.approx(10e-9, abs=20e-12)
    inverted = measure.clock_to_output(time, 1.8 - clock, data, 0.9, 16.67e-9)
    assert inverted[0] == pytest.approx(10e-9 - 16.67e-9 / 2, abs=20e-12)


def test_clock_to_output_refuses_a_change_before_the_first_edge():
    time, clock, data = clocked([1e-9])
    data[(time > 0.2e-9) & (time < 0.5e-9)] = 1.8
    with pytest.raises(measure.MeasurementError, match="before the first"):
        measure.clock_to_output(time, clock, data, 0.9, 16.67e-9)


def test_clock_to_output_refuses_a_stopped_clock_or_still_data():
    time, clock, data = clocked([1e-9])
    with pytest.raises(measure.MeasurementError, match="no delay"):
        measure.clock_to_output(time, np.zeros(time.size), data, 0.9, 16.67e-9)
    with pytest.raises(measure.MeasurementError, match="no delay"):
        measure.clock_to_output(time, clock, np.zeros(time.size), 0.9, 16.67e-9)


def test_clock_to_output_refuses_a_change_a_period_late():
    time, clock, data = clocked([1e-9, 1e-9])
    clock[(time > 2 * 16.67e-9 - 1e-9) & (time < 3.5 * 16.67e-9)] = 0.0
    with pytest.raises(measure.MeasurementError, match="more than a period"):
        measure.clock_to_output(time, clock, data, 0.9, 16.67e-9)


# dump pulse

PERIOD = 1 / 60e6


def dumped(pulses, step=5e-12, tail=0.5):
    """A 1.62 V clock rising at each period after the first, with 40 ps ramps, and a dump line high from
    pulses[k][0] to pulses[k][1] after edge k + 1; the waveforms end tail periods after the last edge."""
    supply = 1.62
    time = np.arange(0, (len(pulses) + tail) * PERIOD, step)
    phase = time % PERIOD
    clock = supply * np.clip(np.minimum(phase / 40e-12 + 0.5, (PERIOD / 2 - phase) / 40e-12 + 0.5), 0, 1)
    clock[time < PERIOD / 2] = 0.0
    dump = np.zeros(time.size)
    for k, (start, end) in enumerate(pulses, start=1):
        rising = np.clip((time - k * PERIOD - start) / 40e-12 + 0.5, 0, 1)
        falling = np.clip((time - k * PERIOD - end) / 40e-12 + 0.5, 0, 1)
        dump += supply * (rising - falling)
    return time, clock, dump, supply


@pytest.mark.parametrize("pulses", [[(0.6e-9, 1.7e-9), (0.9e-9, 2.3e-9), (0.7e-9, 1.9e-9)],
                                    [(0.9e-9, 2.3e-9), (0.6e-9, 1.9e-9), (0.7e-9, 1.7e-9)]])
def test_dump_timing_reads_the_earliest_and_latest_start_and_end(pulses):
    timing = measure.dump_timing(*dumped(pulses))
    assert timing.edges == 3
    assert timing.earliest_start == pytest.approx(0.6e-9, abs=5e-12)
    assert timing.latest_start == pytest.approx(0.9e-9, abs=5e-12)
    assert timing.earliest_end == pytest.approx(1.7e-9, abs=5e-12)
    assert timing.latest_end == pytest.approx(2.3e-9, abs=5e-12)


def test_dump_timing_counts_from_the_rising_edge():
    time, clock, dump, supply = dumped([(0.6e-9, 1.7e-9), (0.6e-9, 1.7e-9)], tail=0.9)
    falling = dumped([(PERIOD / 2 + 0.6e-9, PERIOD / 2 + 1.7e-9)] * 2, tail=0.9)[2]
    timing = measure.dump_timing(time, supply - clock, falling, supply)
    assert timing.latest_start == pytest.approx(0.6e-9, abs=5e-12)
    assert measure.dump_timing(time, clock, dump, supply).latest_end == pytest.approx(1.7e-9, abs=5e-12)


def test_dump_timing_refuses_a_missing_pulse_or_clock():
    time, clock, dump, supply = dumped([(0.6e-9, 1.7e-9), (0.6e-9, 1.7e-9), (0.6e-9, 1.7e-9)])
    dump[(time > 1.9 * PERIOD) & (time < 2.9 * PERIOD)] = 0.0
    with pytest.raises(measure.MeasurementError, match="0 dump pulses"):
        measure.dump_timing(time, clock, dump, supply)
    with pytest.raises(measure.MeasurementError, match="no rising edge"):
        measure.dump_timing(time, np.zeros(time.size), dump, supply)
    with pytest.raises(measure.MeasurementError, match="a value at each point"):
        measure.dump_timing(time, clock, dump[:-10], supply)


def test_dump_timing_refuses_a_pulse_that_runs_into_the_next_edge():
    time, clock, dump, supply = dumped([(0.6e-9, 1.7e-9), (0.6e-9, PERIOD + 0.2e-9)])
    with pytest.raises(measure.MeasurementError, match="does not end before"):
        measure.dump_timing(time, clock, dump, supply)

    # nor may the waveforms end while the last pulse lasts, or hold two pulses after one edge
    time, clock, dump, supply = dumped([(0.6e-9, 1.7e-9), (0.6e-9, 1.7e-9)], tail=0.1)
    with pytest.raises(measure.MeasurementError, match="does not end before"):
        measure.dump_timing(time, clock, dump, supply)
    time, clock, dump, supply = dumped([(0.6e-9, 1.7e-9), (0.6e-9, 1.7e-9)])
    dump[(time > PERIOD + 3e-9) & (time < PERIOD + 4e-9)] = supply
    with pytest.raises(measure.MeasurementError, match="2 dump pulses"):
        measure.dump_timing(time, clock, dump, supply)


def test_dump_timing_refuses_a_dump_line_high_at_an_edge():
    time, clock, dump, supply = dumped([(0.6e-9, 1.7e-9), (0.6e-9, 1.7e-9)])
    dump[time < PERIOD + 0.1e-9] = supply
    with pytest.raises(measure.MeasurementError, match="high at the rising clock edge"):
        measure.dump_timing(time, clock, dump, supply)
