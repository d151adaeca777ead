import numpy as np
import pytest

from mosnib_meas.conversions import decode, last_code_per_point

STEP = 31.25e-9
PERIOD = 2e-6
VDD = 1.8


def waveforms(conversions):
    """conversions: list of (vin, wide, code, flagged), one every 2 us from t = 2 us."""
    time = np.arange(0, (len(conversions) + 2) * PERIOD, STEP)
    done = np.zeros_like(time)
    range_pin = np.zeros_like(time)
    vin = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    for index, (value, wide, code, flagged) in enumerate(conversions):
        start = PERIOD * (index + 1)
        end = start + PERIOD
        track = (time >= start) & (time < end)
        vin[track] = value
        range_pin[track] = VDD * wide
        loaded = time >= end - 125e-9
        for position in range(10):
            level = VDD * ((code >> (9 - position)) & 1)
            bits[position][loaded] = level
        if flagged:
            done[(time >= end - 125e-9) & (time < end)] = VDD
    return time, done, range_pin, vin, bits, np.full_like(time, VDD)


def test_codes_inputs_and_ranges():
    conversions = [(0.7, 1, 960, False), (0.7, 1, 961, True), (-0.3, 0, 128, True), (-0.3, 0, 129, True)]
    records = decode(*waveforms(conversions))
    assert [(wide, round(vin, 3), code) for _, wide, vin, code in records] == [
        (1, 0.7, 961),
        (0, -0.3, 128),
        (0, -0.3, 129),
    ]


def test_last_code_per_point_keeps_the_second():
    conversions = [(0.1, 0, 600, True), (0.1, 0, 601, True), (-0.1, 0, 400, True), (-0.1, 0, 402, True)]
    vin, codes = last_code_per_point(decode(*waveforms(conversions)), wide=0)
    assert np.allclose(vin, [-0.1, 0.1])
    assert list(codes) == [402, 601]


def test_msb_is_first_bit():
    records = decode(*waveforms([(0.0, 0, 512, True), (0.0, 0, 1, True)]))
    assert [code for *_, code in records] == [512, 1]


def test_dead_supply_fails():
    time, done, range_pin, vin, bits, vdd = waveforms([(0.0, 0, 5, True)])
    with pytest.raises(ValueError):
        decode(time, done, range_pin, vin, bits, vdd * 0.1)


def test_missing_bit_fails():
    time, done, range_pin, vin, bits, vdd = waveforms([(0.0, 0, 5, True)])
    with pytest.raises(ValueError):
        decode(time, done, range_pin, vin, bits[:9], vdd)


def test_unequal_lengths_fail():
    time, done, range_pin, vin, bits, vdd = waveforms([(0.0, 0, 5, True)])
    with pytest.raises(ValueError):
        decode(time, done[:-1], range_pin, vin, bits, vdd)
