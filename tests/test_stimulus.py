import numpy as np
import pytest

from bakdet import stimulus


def test_mean_square_matches_the_budget():
    # 400 mVpp: 1.337e-3 V2 over a fast symbol of ones, 1.426e-3 over a slow one
    assert stimulus.mean_square(0.4, stimulus.FAST) == pytest.approx(1.337e-3, rel=0.005)
    assert stimulus.mean_square(0.4, stimulus.SLOW) == pytest.approx(1.426e-3, rel=0.005)


def test_pulse_is_one_volt_peak_to_peak_and_peaks_at_4_ghz():
    t = np.arange(-2e-9, 2e-9, 1e-12)
    pulse = stimulus.gaussian_fifth(t)
    assert pulse.max() - pulse.min() == pytest.approx(1.0, rel=1e-3)
    spectrum = np.abs(np.fft.rfft(pulse, 1 << 16))
    frequency = np.fft.rfftfreq(1 << 16, 1e-12)
    assert frequency[spectrum.argmax()] == pytest.approx(4.0e9, rel=0.02)


def test_prbs7_has_period_127_and_64_ones():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0)


def test_pulses_sit_in_the_middle_of_their_slots():
    centres = stimulus.pulse_centres([1, 0, 1], stimulus.FAST, 0.0)
    slot = stimulus.FAST.period / 4
    assert len(centres) == 8
    assert centres[0] == pytest.approx(slot / 2)
    assert centres[4] == pytest.approx(2 * stimulus.FAST.period + slot / 2)


def test_pwl_has_no_breakpoints_between_pulses():
    times, values = stimulus.pulse_pwl([5e-9, 10e-9], 0.4)
    gaps = np.diff(times)
    assert np.count_nonzero(gaps > 1e-10) == 2
    assert values.max() - values.min() == pytest.approx(0.4, rel=0.02)


def test_overlapping_pulses_fail():
    with pytest.raises(ValueError, match="overlaps"):
        stimulus.pulse_pwl([5e-9, 5.3e-9], 0.4)
