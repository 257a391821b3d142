import subprocess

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


def test_pulse_train_sits_in_the_ones_and_carries_the_budget():
    mode = stimulus.FAST
    t = np.arange(0, 3 * mode.period, 1e-12)
    train = stimulus.pulse_train(t, [1, 0, 1], mode, 0.0, 0.4)
    first, second, third = (train[(t >= k * mode.period) & (t < (k + 1) * mode.period)] for k in range(3))
    assert first.max() - first.min() == pytest.approx(0.4, rel=1e-3)
    assert np.abs(second).max() < 1e-9
    assert np.trapezoid(third**2, dx=1e-12) / mode.period == pytest.approx(stimulus.mean_square(0.4, mode), rel=1e-3)

    # the first pulse's largest swing falls 0.6 sigma either side of its slot's middle
    slot = mode.period / 4
    in_slot = t < slot
    peak = t[in_slot][np.abs(train[in_slot]).argmax()]
    assert abs(peak - slot / 2) == pytest.approx(0.6 * stimulus.SIGMA, abs=0.1 * stimulus.SIGMA)


def test_pulse_sources_in_ngspice_follow_the_train(tmp_path):
    mode = stimulus.FAST
    bits, start = [1, 0, 1, 1], 10e-9
    stop = start + len(bits) * mode.period
    sources = stimulus.pulse_sources(bits, mode, start, 0.4, "rfp", "rfn")
    deck = tmp_path / "sources.sp"
    deck.write_text("pulse sources\n" + sources + "Rp rfp 0 1k\nRn rfn 0 1k\n.control\nset wr_singlescale\n"
                    f"tran 1p {stop:.6e} 0 0.5n\nwrdata sources.dat v(rfp) v(rfn)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    data = np.loadtxt(tmp_path / "sources.dat")
    time, differential = data[:, 0], data[:, 1] - data[:, 2]
    assert np.abs(differential - stimulus.pulse_train(time, bits, mode, start, 0.4)).max() < 1e-3
    assert differential.max() - differential.min() == pytest.approx(0.4, rel=0.02)
    assert np.abs(data[:, 1] + data[:, 2]).max() < 1e-9

    # no pulse in the zero, nor before the stream
    quiet = ((time > start + mode.period) & (time < start + 2 * mode.period)) | (time < start)
    assert np.abs(differential[quiet]).max() < 1e-9


def test_pulses_that_do_not_fit_their_slots_fail():
    with pytest.raises(ValueError, match="fit"):
        stimulus.pulse_sources([1, 0], stimulus.FAST, 0.0, 0.4, "rfp", "rfn", sigma=0.5e-9)


def test_bits_other_than_zero_and_one_fail():
    with pytest.raises(ValueError, match="0 or 1"):
        stimulus.pulse_sources([1, 2, 0], stimulus.FAST, 0.0, 0.4, "rfp", "rfn")
