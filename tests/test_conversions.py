import numpy as np
import pytest

from mosnib_meas.conversions import (
    CLOCK_PERIOD,
    after_range_change,
    decode,
    last_code_per_point,
    last_per_point,
    read_after,
)

STEP = 31.25e-9
PERIOD = 2e-6
VDD = 1.8


def waveforms(conversions, later_code=None):
    """conversions: list of (vin, wide, code, flagged), one every 2 us from t = 2 us.

    DOUT loads at the rising edge of cycle 15 and DONE rises half a cycle later,
    for one cycle. With later_code, DOUT changes again one step after DONE rises.
    """
    time = np.arange(0, (len(conversions) + 2) * PERIOD, STEP)
    done = np.zeros_like(time)
    range_pin = np.zeros_like(time)
    vin = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    for index, (value, wide, code, flagged) in enumerate(conversions):
        start = PERIOD * (index + 1)
        track = (time >= start) & (time < start + PERIOD)
        vin[track] = value
        range_pin[track] = VDD * wide
        loaded = time >= start + 15 * CLOCK_PERIOD
        rise = start + 15.5 * CLOCK_PERIOD
        for position in range(10):
            bits[position][loaded] = VDD * ((code >> (9 - position)) & 1)
            if later_code is not None:
                bits[position][time >= rise + STEP] = VDD * ((later_code >> (9 - position)) & 1)
        if flagged:
            done[(time >= rise) & (time < rise + CLOCK_PERIOD)] = VDD
    return time, done, range_pin, vin, bits, np.full_like(time, VDD)


def test_codes_inputs_and_ranges():
    conversions = [(0.7, 1, 960, False), (0.7, 1, 961, True), (-0.3, 0, 128, True), (-0.3, 0, 129, True)]
    records = decode(*waveforms(conversions))
    assert [(wide, round(vin, 3), code) for _, wide, vin, code in records] == [
        (1, 0.7, 961),
        (0, -0.3, 128),
        (0, -0.3, 129),
    ]


def test_dout_read_where_done_rises():
    # DOUT changed half a cycle before DONE and changes again just after it rises
    records = decode(*waveforms([(0.1, 0, 700, True)], later_code=3))
    assert [code for *_, code in records] == [700]
    assert records[0][0] == pytest.approx(PERIOD + 15.5 * CLOCK_PERIOD - STEP / 2)


def test_input_read_where_the_top_plates_open():
    time, done, range_pin, vin, bits, vdd = waveforms([(0.0, 0, 5, True)])
    vin = time.copy()
    ((rise, _, sampled, _),) = decode(time, done, range_pin, vin, bits, vdd)
    assert sampled == pytest.approx(rise - 11.5 * CLOCK_PERIOD)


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


def test_non_finite_sample_fails():
    time, done, range_pin, vin, bits, vdd = waveforms([(0.0, 0, 5, True)])
    bits[4][10] = np.nan
    with pytest.raises(ValueError):
        decode(time, done, range_pin, vin, bits, vdd)


def test_point_on_a_rounding_boundary_stays_one_point():
    records = [(1e-6, 1, -0.6865625 + 5e-12, 71), (3e-6, 1, -0.6865625 - 2e-11, 72), (5e-6, 1, 0.3, 700)]
    vin, codes = last_code_per_point(records, wide=1)
    assert vin.size == 2
    assert list(codes) == [72, 700]


def test_last_per_point_gives_the_record_of_each_point():
    records = [(1.0, 1, 0.2, 10), (2.0, 1, 0.2, 11), (3.0, 1, -0.1, 5), (4.0, 0, 0.2, 7), (5.0, 1, -0.1, 6)]
    assert last_per_point(records, 1) == [4, 1]
    assert last_per_point(records, 0) == [3]


def test_read_after_interpolates_at_the_delay():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = 10 * time
    assert np.allclose(read_after(time, ramp, [0.5, 1.25], 0.5), [10.0, 17.5])


def test_first_flagged_code_after_a_range_change():
    # the first conversion in the new range raises no DONE
    conversions = [(0.7, 1, 960, False), (0.7, 1, 961, True), (0.3, 1, 700, True), (0.3, 0, 900, False),
                   (-0.3, 0, 128, True)]
    records = decode(*waveforms(conversions))
    assert after_range_change(records) == [2]
    assert records[2][1:] == (0, pytest.approx(-0.3), 128)


def test_no_range_change():
    records = [(1.0, 1, 0.2, 10), (2.0, 1, -0.1, 5)]
    assert after_range_change(records) == []
    assert after_range_change([]) == []
