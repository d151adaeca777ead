import numpy as np
import pytest

from mosnib_meas.noise import input_referred_rms, integrate_rms, share

FREQ = np.logspace(3, 10, 701)


def test_known_white_density():
    # 10 nV/rtHz from 1 kHz to 10 GHz integrates to 10n * sqrt(1e10 - 1e3)
    assert integrate_rms(FREQ, np.full(FREQ.size, 10e-9)) == pytest.approx(1e-3, rel=1e-6)


def test_single_pole_noise_bandwidth():
    # white density through one pole at fp integrates over pi/2 fp
    pole = 159.15e6
    density = 7.1e-9 / np.sqrt(1 + (FREQ / pole) ** 2)
    expected = 7.1e-9 * np.sqrt(np.pi / 2 * pole)
    assert integrate_rms(FREQ, density) == pytest.approx(expected, rel=0.01)


def test_gain_divides():
    density = np.full(FREQ.size, 50e-9)
    assert input_referred_rms(FREQ, density, 10) == pytest.approx(0.5e-3, rel=1e-6)
    assert input_referred_rms(FREQ, density, 5) == pytest.approx(1e-3, rel=1e-6)


def test_flicker_share():
    white = np.full(FREQ.size, 1e-9)
    corner = 1e8
    flicker = 1e-9 * np.sqrt(corner / FREQ)
    total = np.sqrt(white**2 + flicker**2)
    expected = corner * np.log(FREQ[-1] / FREQ[0]) / (corner * np.log(FREQ[-1] / FREQ[0]) + FREQ[-1] - FREQ[0])
    assert share(FREQ, flicker, total) == pytest.approx(expected, rel=1e-3)
    assert share(FREQ, white, total) == pytest.approx(1 - expected, rel=1e-3)


@pytest.mark.parametrize(
    "freq, density",
    [
        (FREQ[:1], np.ones(1)),
        (FREQ, np.ones(FREQ.size - 1)),
        (FREQ[::-1], np.ones(FREQ.size)),
        (np.linspace(0, 1, 5), np.ones(5)),
        (FREQ, np.full(FREQ.size, np.nan)),
        (FREQ, -np.ones(FREQ.size)),
    ],
)
def test_bad_inputs_fail(freq, density):
    with pytest.raises(ValueError):
        integrate_rms(freq, density)


def test_bad_gain_fails():
    with pytest.raises(ValueError):
        input_referred_rms(FREQ, np.ones(FREQ.size), 0)
    with pytest.raises(ValueError):
        input_referred_rms(FREQ, np.ones(FREQ.size), -10)
