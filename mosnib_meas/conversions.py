"""Codes, inputs and ranges of a converter transient."""

import numpy as np

CLOCK_PERIOD = 125e-9
# the sampling instant lies 10.5 cycles before DONE rises (cycle 4's falling edge)
SAMPLE_BEFORE_DONE = 10.5 * CLOCK_PERIOD


def _crossings(time, signal, threshold):
    high = signal > threshold
    return time[1:][high[1:] & ~high[:-1]]


def decode(time, done, range_pin, vin_diff, bits, vdd):
    """One record a conversion that raised DONE: (time, range, vin, code).

    bits holds DOUT9 first. DOUT is read in the middle of each DONE pulse, the
    range and the input at that conversion's sampling instant.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    arrays = [np.asarray(item, dtype=float) for item in (done, range_pin, vin_diff, vdd, *bits)]
    if len(bits) != 10 or any(item.shape != time.shape for item in arrays):
        raise ValueError("need ten DOUT bits and every waveform on the time axis")
    threshold = 0.5 * float(np.max(vdd))
    if threshold < 0.5:
        raise ValueError("the supply never came up")

    records = []
    for rise in _crossings(time, np.asarray(done, dtype=float), threshold):
        middle = rise + CLOCK_PERIOD / 2
        sampled = rise - SAMPLE_BEFORE_DONE
        if middle > time[-1] or sampled < time[0]:
            continue
        code = 0
        for bit in bits:
            code = 2 * code + int(np.interp(middle, time, bit) > threshold)
        wide = int(np.interp(sampled, time, range_pin) > threshold)
        records.append((float(rise), wide, float(np.interp(sampled, time, vin_diff)), code))
    return records


def last_code_per_point(records, wide):
    """Inputs and codes of one range, the last conversion of each held point."""
    points = {}
    for _, record_wide, vin, code in records:
        if record_wide == wide:
            points[round(vin, 6)] = code
    vin = np.array(sorted(points))
    return vin, np.array([points[value] for value in vin])
