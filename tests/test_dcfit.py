import numpy as np
import pytest

from mosnib_meas.dcfit import fit_errors_lsb, gain_error, max_error_lsb

LSB = 0.8 / 1024
VIN = np.linspace(-0.35, 0.35, 8)


def ideal_codes(vin, gain=1.0, offset=511.5):
    return np.round(gain * vin / LSB + offset)


def test_gain_and_offset_are_fitted_out():
    codes = ideal_codes(VIN, gain=1.05, offset=530)
    assert max_error_lsb(VIN, codes, LSB) <= 0.5


def test_one_point_two_lsb_off():
    codes = ideal_codes(VIN)
    codes[3] += 2
    errors = fit_errors_lsb(VIN, codes, LSB)
    assert errors[3] == pytest.approx(2 - 2 / 8, abs=0.55)
    assert errors[3] > 0
    assert max_error_lsb(VIN, codes, LSB) == pytest.approx(abs(errors[3]))


def test_worst_point_in_either_order():
    codes = ideal_codes(VIN)
    low = codes.copy()
    low[1] += 3
    low[6] -= 1
    high = codes.copy()
    high[1] += 1
    high[6] -= 3
    assert max_error_lsb(VIN, low, LSB) == pytest.approx(max_error_lsb(VIN, high, LSB), abs=0.6)
    assert max_error_lsb(VIN, low, LSB) > 2


def test_bow_shows():
    bow = ideal_codes(VIN) + 4 * (VIN / 0.35) ** 2
    assert max_error_lsb(VIN, bow, LSB) > 1.5


def test_ideal_gain_error_is_zero():
    assert gain_error(VIN, VIN / LSB + 511.5, LSB) == pytest.approx(0.0, abs=1e-12)
    assert abs(gain_error(VIN, ideal_codes(VIN), LSB)) < 0.01


@pytest.mark.parametrize("gain, expected", [(2.0, 1.0), (0.5, -0.5), (1.05, 0.05)])
def test_gain_error_of_the_codes(gain, expected):
    codes = gain * VIN / LSB + 511.5
    assert gain_error(VIN, codes, LSB) == pytest.approx(expected, abs=1e-9)
    assert max_error_lsb(VIN, codes, LSB) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor, expected", [(2.0, -0.5), (0.5, 1.0)])
def test_gain_error_of_a_wrong_lsb(factor, expected):
    # codes from a converter whose LSB is factor times the stated one
    codes = VIN / (factor * LSB) + 511.5
    assert gain_error(VIN, codes, LSB) == pytest.approx(expected, abs=1e-9)
    assert gain_error(VIN, codes, factor * LSB) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("lsb", [0.0, -LSB, np.nan])
def test_gain_error_needs_an_lsb(lsb):
    with pytest.raises(ValueError):
        gain_error(VIN, ideal_codes(VIN), lsb)


@pytest.mark.parametrize(
    "vin, codes, lsb",
    [
        (VIN[:2], ideal_codes(VIN[:2]), LSB),
        (VIN, ideal_codes(VIN)[:-1], LSB),
        (VIN, np.where(VIN > 0, np.nan, 1.0), LSB),
        (np.zeros(8), ideal_codes(VIN), LSB),
        (VIN, ideal_codes(VIN), 0.0),
        (VIN, ideal_codes(-VIN), LSB),
    ],
)
def test_bad_inputs_fail(vin, codes, lsb):
    with pytest.raises(ValueError):
        fit_errors_lsb(vin, codes, lsb)
    with pytest.raises(ValueError):
        gain_error(vin, codes, lsb)
