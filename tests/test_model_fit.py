import math
from pathlib import Path

import numpy as np
import pytest

from model import fit

CASES = Path(__file__).parent / "cases"
FREQ = np.geomspace(10, 100e9, 401)


def real_poles(first, second, zt=1300.0):
    return zt / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))


def write_response(path, freq, response):
    rows = ["frequency zdiff_re zdiff_im"] + [f"{f:.9e} {h.real:.9e} {h.imag:.9e}" for f, h in zip(freq, response)]
    path.write_text("\n".join(rows) + "\n")


# two poles recovered

def test_complex_pair_recovered():
    result = fit.fit_two_pole(FREQ, 1300 * fit.two_pole(FREQ, 10e9, 0.8))
    assert result.zt == pytest.approx(1300, rel=1e-3)
    assert result.f0 == pytest.approx(10e9, rel=0.01)
    assert result.q == pytest.approx(0.8, rel=0.02)
    assert result.rms_db < 0.01


@pytest.mark.parametrize("first, second", [(5e9, 12e9), (12e9, 5e9)])
def test_real_poles_in_either_order(first, second):
    result = fit.fit_two_pole(FREQ, real_poles(first, second))
    low, high = result.poles()
    assert low == pytest.approx(5e9, rel=0.02)
    assert high == pytest.approx(12e9, rel=0.02)
    assert result.q == pytest.approx(math.sqrt(60) / 17, rel=0.02)


def test_inverting_response_keeps_its_sign():
    result = fit.fit_two_pole(FREQ, -real_poles(5e9, 12e9))
    assert result.zt == pytest.approx(-1300, rel=1e-3)


def test_single_pole_bandwidth():
    assert fit.bandwidth(FREQ, 1 / (1 + 1j * FREQ / 5e9)) == pytest.approx(5e9, rel=0.005)


def test_input_network_divides_out():
    network = fit.input_network(FREQ, 150e-15, 25, 1)
    result = fit.fit_two_pole(FREQ, 1300 * fit.two_pole(FREQ, 10e9, 0.7) * network / network)
    assert result.f0 == pytest.approx(10e9, rel=0.01)
    assert abs(network[np.searchsorted(FREQ, 40.8e9)]) == pytest.approx(1 / math.sqrt(2), rel=0.02)


def test_flat_response_has_no_bandwidth():
    with pytest.raises(fit.FitError, match="never falls"):
        fit.fit_two_pole(FREQ, np.full(FREQ.shape, 1300 + 0j))


# files

def test_response_read_back(tmp_path):
    path = tmp_path / "response.txt"
    write_response(path, FREQ, real_poles(3e9, 20e9))
    freq, response = fit.read_response(path)
    assert len(freq) == len(FREQ)
    assert response[0] == pytest.approx(1300, rel=1e-6)


def test_missing_response_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no response"):
        fit.read_response(tmp_path / "response.txt")


def test_truncated_response_fails():
    with pytest.raises(fit.FitError, match="too few"):
        fit.read_response(CASES / "model_response_truncated.txt")


def test_garbled_response_fails():
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_response(CASES / "model_response_garbled.txt")


def test_response_without_header_fails(tmp_path):
    path = tmp_path / "response.txt"
    write_response(path, FREQ, real_poles(3e9, 20e9))
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(fit.FitError, match="header"):
        fit.read_response(path)


def test_falling_frequency_fails(tmp_path):
    path = tmp_path / "response.txt"
    write_response(path, FREQ[::-1], real_poles(3e9, 20e9)[::-1])
    with pytest.raises(fit.FitError, match="do not rise"):
        fit.read_response(path)


# loop, limiting and noise

def test_loop_gain_from_its_drop():
    assert fit.loop_gain(60) == pytest.approx(999, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.loop_gain(1)


def test_limit_recovered():
    half = 0.5 * math.tanh(1300 * 0.5e-3 / 0.5)
    assert fit.limit(1300, 0.5e-3, half) == pytest.approx(0.5, rel=1e-6)
    assert fit.limit(-1300, 0.5e-3, half) == pytest.approx(0.5, rel=1e-6)


def test_no_limiting_fails():
    with pytest.raises(fit.FitError, match="no limiting"):
        fit.limit(1300, 0.5e-3, 0.7)


def test_noise_density_of_a_flat_response():
    # far poles: the density is the total over the root of the band
    density = fit.noise_density(1.5e-6, 1e15, 0.7, start=7e3, stop=7e9)
    assert density == pytest.approx(1.5e-6 / math.sqrt(7e9 - 7e3), rel=1e-4)


def test_noise_density_through_a_butterworth_pair():
    # the integral of 1 / (1 + x^4) is pi / (2 sqrt 2), less the tail above 7 GHz, 1 / (3 * 7^3)
    band = 1e9 * (math.pi / (2 * math.sqrt(2)) - 1 / (3 * 7 ** 3))
    density = fit.noise_density(1.5e-6, 1e9, 1 / math.sqrt(2))
    assert density == pytest.approx(1.5e-6 / math.sqrt(band), rel=2e-3)


def test_spice_numbers():
    assert fit.spice_number("150f") == pytest.approx(150e-15)
    assert fit.spice_number("25") == 25
    assert fit.spice_number("10u") == pytest.approx(10e-6)
    assert fit.spice_number("1meg") == pytest.approx(1e6)
    assert fit.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(fit.FitError):
        fit.spice_number("abc")
