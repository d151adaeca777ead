import numpy as np
import pytest

from mosnib_meas.dcfit import fit_errors_lsb, max_error_lsb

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


def test_lsb_factor_of_two():
    codes = ideal_codes(VIN)
    codes[4] += 2
    assert max_error_lsb(VIN, codes, LSB) == pytest.approx(max_error_lsb(VIN, codes, 2 * LSB), abs=1e-9)
    bow = ideal_codes(VIN) + 4 * (VIN / 0.35) ** 2
    assert max_error_lsb(VIN, bow, LSB) > 1.5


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
