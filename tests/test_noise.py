import numpy as np
import pytest

from mosnib_meas.noise import (
    flicker_fit,
    input_referred_density,
    input_referred_rms,
    integrate_rms,
)

FREQ = np.logspace(3, 10, 701)
POLE = 159.15e6


def one_pole(freq, pole=POLE):
    return 1 / np.sqrt(1 + (freq / pole) ** 2)


def pole_power(white_sq, f_low, f_high, pole=POLE):
    # integral of white_sq / (1 + (f / pole)^2) from f_low to f_high
    return white_sq * pole * (np.arctan(f_high / pole) - np.arctan(f_low / pole))


# DENSITY
def test_input_referred_density():
    out = np.full(FREQ.size, 110e-9)
    assert input_referred_density(out, 11) == pytest.approx(np.full(FREQ.size, 10e-9))
    gain = np.linspace(1, 10, FREQ.size)
    assert input_referred_density(out, gain) == pytest.approx(110e-9 / gain)
    assert input_referred_density(out, -gain) == pytest.approx(110e-9 / gain)


@pytest.mark.parametrize(
    "out, gain",
    [
        (np.ones(3), 0.0),
        (np.ones(3), np.array([1.0, 0.0, 1.0])),
        (np.ones(3), np.ones(2)),
        (-np.ones(3), 1.0),
        (np.array([1.0, np.nan, 1.0]), 1.0),
    ],
)
def test_bad_density_inputs_fail(out, gain):
    with pytest.raises(ValueError):
        input_referred_density(out, gain)


# INTEGRATION
def test_white_density_through_a_pole():
    density = 7.1e-9 * one_pole(FREQ)
    expected = np.sqrt(pole_power(7.1e-9**2, FREQ[0], FREQ[-1]))
    assert integrate_rms(FREQ, density) == pytest.approx(expected, rel=1e-3)
    assert integrate_rms(FREQ, 2 * density) == pytest.approx(2 * expected, rel=1e-3)


def test_gain_divides():
    density = 50e-9 * one_pole(FREQ)
    rms = integrate_rms(FREQ, density)
    assert input_referred_rms(FREQ, density, 10) == pytest.approx(rms / 10, rel=1e-9)
    assert input_referred_rms(FREQ, density, 5) == pytest.approx(rms / 5, rel=1e-9)


@pytest.mark.parametrize("stop_hz", [1e9, 300e6])
def test_truncated_sweep_fails(stop_hz):
    freq = FREQ[FREQ <= stop_hz * 1.0001]
    with pytest.raises(ValueError, match="rolled off"):
        integrate_rms(freq, 7.1e-9 * one_pole(freq))


def test_flat_spectrum_fails():
    with pytest.raises(ValueError, match="rolled off"):
        integrate_rms(FREQ, np.full(FREQ.size, 10e-9))


@pytest.mark.parametrize(
    "freq, density",
    [
        (FREQ[:1], np.ones(1)),
        (FREQ, np.ones(FREQ.size - 1)),
        (FREQ[::-1], one_pole(FREQ[::-1])),
        (np.linspace(0, 1, 5), np.ones(5)),
        (FREQ, np.full(FREQ.size, np.nan)),
        (FREQ, -one_pole(FREQ)),
        (FREQ, np.zeros(FREQ.size)),
    ],
)
def test_bad_inputs_fail(freq, density):
    with pytest.raises(ValueError):
        integrate_rms(freq, density)


def test_bad_gain_fails():
    density = one_pole(FREQ)
    with pytest.raises(ValueError):
        input_referred_rms(FREQ, density, 0)
    with pytest.raises(ValueError):
        input_referred_rms(FREQ, density, -10)


# FLICKER FIT
# Input-referred A f^-EF + B through a gain of 11 with one pole; with EF = 1 the
# flicker integral has the closed form A [ln f - ln(1 + (f/fp)^2) / 2].
def synthetic(amplitude, exponent, white, freq=FREQ):
    gain = 11 * one_pole(freq)
    out = np.sqrt(amplitude * freq**-exponent + white) * gain
    return out, gain


def flicker_power_ef1(amplitude, f_low, f_high, pole=POLE):
    def primitive(f):
        return np.log(f) - 0.5 * np.log1p((f / pole) ** 2)

    return amplitude * (primitive(f_high) - primitive(f_low))


@pytest.mark.parametrize("corner_hz", [3.6e6, 30e6])
def test_flicker_share_known_answer(corner_hz):
    white = 1e-16
    amplitude = white * corner_hz
    out, gain = synthetic(amplitude, 1.0, white)
    flicker = flicker_power_ef1(amplitude, FREQ[0], FREQ[-1])
    expected = flicker / (flicker + pole_power(white, FREQ[0], FREQ[-1]))
    fit = flicker_fit(FREQ, out, gain)
    assert fit.exponent == pytest.approx(1.0, abs=1e-3)
    assert fit.amplitude == pytest.approx(amplitude, rel=0.01)
    assert fit.white == pytest.approx(white, rel=0.01)
    assert fit.share == pytest.approx(expected, rel=0.01)


def test_flicker_fit_recovers_the_kit_exponent():
    out, gain = synthetic(3.28e-11, 0.84, 1.03e-16)
    fit = flicker_fit(FREQ, out, gain)
    assert fit.exponent == pytest.approx(0.84, abs=1e-3)
    assert fit.amplitude == pytest.approx(3.28e-11, rel=0.02)
    assert fit.white == pytest.approx(1.03e-16, rel=0.01)
    assert 0.05 < fit.share < 0.3


def test_more_flicker_gives_a_larger_share():
    low = flicker_fit(FREQ, *synthetic(1e-16 * 1e6, 1.0, 1e-16)).share
    high = flicker_fit(FREQ, *synthetic(1e-16 * 1e7, 1.0, 1e-16)).share
    assert low < high


def test_garbled_spectrum_fails():
    out, gain = synthetic(3.28e-11, 0.84, 1.03e-16)
    random = np.random.default_rng(5).uniform(0.3, 3, FREQ.size)
    with pytest.raises(ValueError):
        flicker_fit(FREQ, out * random, gain)


def test_rising_spectrum_fails():
    out, gain = synthetic(3.28e-11, 0.84, 1.03e-16)
    with pytest.raises(ValueError):
        flicker_fit(FREQ, out[::-1] * gain / gain[::-1], gain)


def test_fit_needs_the_output_pole():
    out, _ = synthetic(3.28e-11, 0.84, 1.03e-16)
    with pytest.raises(ValueError, match="pole"):
        flicker_fit(FREQ, out, np.full(FREQ.size, 11.0))


def test_fit_refuses_a_truncated_sweep():
    keep = FREQ <= 1e9
    out, gain = synthetic(3.28e-11, 0.84, 1.03e-16, FREQ[keep])
    with pytest.raises(ValueError, match="rolled off"):
        flicker_fit(FREQ[keep], out, gain)
