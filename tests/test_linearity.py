import numpy as np
import pytest

from mosnib_meas.linearity import dnl_inl, transitions

LSB = 0.8 / 1024
STEP = LSB / 16


def ramp(levels):
    """A noise-free quantizer with the given transition levels, on a fine ramp."""
    vin = np.arange(-0.41, 0.41, STEP)
    codes = np.searchsorted(levels[1:], vin, side="right")
    return vin, codes.astype(int)


def ideal_levels():
    return np.concatenate(([np.nan], (np.arange(1, 1024) - 512) * LSB))


def test_ideal_quantizer_has_no_error():
    vin, codes = ramp(ideal_levels())
    dnl, inl = dnl_inl(transitions(vin, codes))
    assert np.nanmax(np.abs(dnl)) < 0.07
    assert np.nanmax(np.abs(inl)) < 0.07


def test_one_wide_code_and_its_neighbour():
    levels = ideal_levels()
    levels[513:] += 0.5 * LSB  # code 512 half an LSB wide
    levels[514:] -= 0.5 * LSB  # and code 513 half an LSB narrow
    vin, codes = ramp(levels)
    dnl, inl = dnl_inl(transitions(vin, codes))
    assert dnl[512] == pytest.approx(0.5, abs=0.07)
    assert dnl[513] == pytest.approx(-0.5, abs=0.07)
    assert inl[513] == pytest.approx(0.5, abs=0.07)
    assert abs(inl[700]) < 0.07


def test_bow_gives_known_inl():
    levels = ideal_levels()
    k = np.arange(1, 1024)
    levels[1:] += 2 * LSB * np.sin(np.pi * (k - 1) / 1022)  # two LSB at mid-scale
    vin, codes = ramp(levels)
    dnl, inl = dnl_inl(transitions(vin, codes))
    assert inl[512] == pytest.approx(2.0, abs=0.08)
    assert np.nanmin(inl) > -0.08


def test_missing_code_reads_minus_one():
    levels = ideal_levels()
    levels[301] = levels[300]  # code 300 vanishes
    vin, codes = ramp(levels)
    dnl, _ = dnl_inl(transitions(vin, codes))
    assert dnl[300] == pytest.approx(-1.0, abs=0.07)


@pytest.mark.parametrize("case", ["falling", "short", "out_of_range", "not_integer", "no_end_code"])
def test_bad_ramps_fail(case):
    vin, codes = ramp(ideal_levels())
    if case == "falling":
        vin = vin[::-1]
    elif case == "short":
        vin, codes = vin[:1000], codes[:1000]
    elif case == "out_of_range":
        codes = codes.copy()
        codes[-1] = 1024
    elif case == "not_integer":
        codes = codes.astype(float)
    elif case == "no_end_code":
        codes = np.minimum(codes, 1022)
    with pytest.raises(ValueError):
        transitions(vin, codes)


def test_falling_code_fails():
    vin, codes = ramp(ideal_levels())
    codes = codes.copy()
    codes[5000] = codes[5000] - 3
    with pytest.raises(ValueError):
        transitions(vin, codes)
