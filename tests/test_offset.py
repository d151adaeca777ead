import numpy as np
import pytest

from mosnib_meas.offset import trip_point

RAMP = np.linspace(-12e-3, 12e-3, 241)


def test_positive_offset():
    assert trip_point(RAMP, (RAMP > 2.5e-3).astype(int)) == pytest.approx(2.5e-3, abs=0.1e-3)


def test_negative_offset():
    assert trip_point(RAMP, (RAMP > -3e-3).astype(int)) == pytest.approx(-3e-3, abs=0.1e-3)


def test_falling_ramp_order():
    ramp = RAMP[::-1]
    assert trip_point(ramp, (ramp > 1e-3).astype(int)) == pytest.approx(1e-3, abs=0.1e-3)


def test_noisy_decisions_near_trip():
    bits = (RAMP > 0.8e-3).astype(int)
    near = np.flatnonzero(np.abs(RAMP - 0.8e-3) < 0.3e-3)
    bits[near[::2]] ^= 1
    assert trip_point(RAMP, bits) == pytest.approx(0.8e-3, abs=0.3e-3)


@pytest.mark.parametrize(
    "vin, bits",
    [
        (RAMP, np.ones(RAMP.size, dtype=int)),
        (RAMP, np.zeros(RAMP.size, dtype=int)),
        (RAMP, (RAMP < 0).astype(int)),
        (RAMP, np.full(RAMP.size, 2)),
        (RAMP[:3], np.array([0, 1, 1])),
        (RAMP, np.arange(RAMP.size) % 2),
    ],
)
def test_bad_records_fail(vin, bits):
    with pytest.raises(ValueError):
        trip_point(vin, bits)
