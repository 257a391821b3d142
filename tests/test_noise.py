import math

import numpy as np
import pytest

from bakdet import measure, noise

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def one_pole(frequency, white, pole):
    return white / np.sqrt(1 + (frequency / pole)**2)


# band integral

def test_one_pole_power_against_its_closed_form():
    frequency = np.logspace(1, 10, 9 * 20 + 1)
    density = one_pole(frequency, 0.6e-6, 28e6)
    expected = 0.6e-6**2 * 28e6 * (math.atan(5e9 / 28e6) - math.atan(60 / 28e6))
    assert noise.band_power(frequency, density, 60, 5e9) == pytest.approx(expected, rel=0.005)


def test_flicker_power_is_exact_per_decade():
    frequency = np.logspace(1, 7, 13)
    density = np.sqrt(4e-10 / frequency)
    assert noise.band_power(frequency, density, 100, 1e6) == pytest.approx(4e-10 * math.log(1e4), rel=1e-9)


def test_white_band_inside_one_segment():
    frequency = np.array([100.0, 1000.0])
    assert noise.band_power(frequency, np.full(2, 2e-6), 150, 250) == pytest.approx(4e-12 * 100, rel=1e-12)


def test_rms_is_the_root_of_the_power():
    frequency = np.logspace(2, 6, 41)
    assert noise.band_rms(frequency, np.full(41, 1e-6), 100, 1e6) == pytest.approx(1e-6 * math.sqrt(1e6 - 100))


def test_band_outside_the_spectrum_fails():
    frequency = np.logspace(2, 9, 50)
    with pytest.raises(measure.MeasurementError, match="covers"):
        noise.band_power(frequency, np.ones(50), 10, 1e9)
    with pytest.raises(measure.MeasurementError, match="covers"):
        noise.band_power(frequency, np.ones(50), 100, 5e9)


@pytest.mark.parametrize("frequency, density, low, high", [
    (np.logspace(9, 2, 50), np.ones(50), 100, 1e9),
    (np.logspace(2, 9, 50), -np.ones(50), 100, 1e9),
    (np.logspace(2, 9, 50), np.full(50, np.nan), 100, 1e9),
    (np.logspace(2, 9, 50), np.ones(50), 1e6, 1e3),
    (np.logspace(2, 9, 50), np.ones(49), 100, 1e9),
])
def test_bad_spectra_fail(frequency, density, low, high):
    with pytest.raises(measure.MeasurementError):
        noise.band_power(frequency, density, low, high)


# devices

def test_devices_from_an_ngspice_file():
    frequency, spectra = noise.read_spectra(CASES / "ngspice_noise_devices.dat")
    devices = noise.device_spectra(spectra)
    assert sorted(devices) == ["xdut.xa.xm1", "xdut.xa.xm2", "xdut.xb.xr_bottom"]
    # the resistor's body and heads add in power, its _thermal copies are not counted again
    assert devices["xdut.xb.xr_bottom"][0] == pytest.approx(math.hypot(0.6e-7, 0.3e-7), rel=1e-6)
    parts = noise.contributors(frequency, devices, 100, 1e9)
    total = noise.band_power(frequency, spectra["onoise_spectrum"], 100, 1e9)
    noise.check_sum(parts, total)
    assert [name for name, _ in parts] == ["xdut.xa.xm1", "xdut.xb.xr_bottom", "xdut.xa.xm2"]


@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_largest_contributor_first_in_either_order(first, second):
    frequency = np.logspace(2, 6, 9)
    devices = {"xdut.first": np.full(9, first), "xdut.second": np.full(9, second)}
    parts = noise.contributors(frequency, devices, 100, 1e6)
    assert parts[0][0] == ("xdut.first" if first > second else "xdut.second")
    assert parts[0][1] == pytest.approx(4 * parts[1][1])


def test_a_missing_device_fails_the_sum():
    frequency, spectra = noise.read_spectra(CASES / "ngspice_noise_devices.dat")
    for name in [name for name in spectra if ".rbody" in name]:
        del spectra[name]
    parts = noise.contributors(frequency, noise.device_spectra(spectra), 100, 1e9)
    with pytest.raises(measure.MeasurementError, match="add up"):
        noise.check_sum(parts, noise.band_power(frequency, spectra["onoise_spectrum"], 100, 1e9))


@pytest.mark.parametrize("name", ["ngspice_noise_truncated.dat", "ngspice_header_only.dat", "missing.dat"])
def test_garbled_noise_files_fail(name):
    with pytest.raises(measure.MeasurementError):
        noise.read_spectra(CASES / name)


def test_spectra_without_devices_fail():
    _, spectra = noise.read_spectra(CASES / "ngspice_noise_total_only.dat")
    with pytest.raises(measure.MeasurementError, match="per-device"):
        noise.device_spectra(spectra)


# comparator

def test_strongarm_noise_known_value():
    # 4 k T / (C G) at 300 K, 50 fF and a gain of 4.5: 7.36e-8 V^2
    value = noise.strongarm_input_noise(50e-15, 4.5, 300 - 273.15)
    assert value == pytest.approx(math.sqrt(7.3629e-8), rel=1e-3)
    assert noise.strongarm_input_noise(100e-15, 4.5, 26.85) == pytest.approx(value / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("capacitance, gain, temperature", [(0, 4.5, 27), (50e-15, -1, 27), (50e-15, 4.5, -300)])
def test_strongarm_noise_refuses_bad_values(capacitance, gain, temperature):
    with pytest.raises(measure.MeasurementError):
        noise.strongarm_input_noise(capacitance, gain, temperature)


def test_parts_add_in_power():
    assert noise.root_sum_square(3e-3, 4e-3) == pytest.approx(5e-3)
    with pytest.raises(measure.MeasurementError):
        noise.root_sum_square(3e-3, float("nan"))
