"""Codes, inputs and ranges of a converter transient."""

import numpy as np

CLOCK_PERIOD = 125e-9
# DONE rises at the falling edge of cycle 15, 11.5 cycles after the top plates
# open at the rising edge of cycle 4, which holds the sampled charge
SAMPLE_BEFORE_DONE = 11.5 * CLOCK_PERIOD


def _rising_crossings(time, signal, threshold):
    """Times where signal rises through threshold, interpolated between samples."""
    high = signal > threshold
    after = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    before = after - 1
    fraction = (threshold - signal[before]) / (signal[after] - signal[before])
    return time[before] + fraction * (time[after] - time[before])


def decode(time, done, range_pin, vin_diff, bits, vdd):
    """One record a conversion that raised DONE: (time, range, vin, code).

    bits holds DOUT9 first. DOUT is read where DONE rises through half the
    supply, as a receiver would capture it; the range and the input are read at
    that conversion's sampling instant.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    arrays = [np.asarray(item, dtype=float) for item in (done, range_pin, vin_diff, vdd, *bits)]
    if len(bits) != 10 or any(item.shape != time.shape for item in arrays):
        raise ValueError("need ten DOUT bits and every waveform on the time axis")
    if not all(np.all(np.isfinite(item)) for item in arrays):
        raise ValueError("non-finite samples in a waveform")
    threshold = 0.5 * float(np.max(vdd))
    if threshold < 0.5:
        raise ValueError("the supply never came up")

    records = []
    for rise in _rising_crossings(time, arrays[0], threshold):
        sampled = rise - SAMPLE_BEFORE_DONE
        if sampled < time[0]:
            continue
        code = 0
        for bit in arrays[4:]:
            code = 2 * code + int(np.interp(rise, time, bit) > threshold)
        wide = int(np.interp(sampled, time, range_pin) > threshold)
        records.append((float(rise), wide, float(np.interp(sampled, time, vin_diff)), code))
    return records


def last_per_point(records, wide, tolerance=1e-6):
    """Indices into records of the last conversion of each held point of one range, by input.

    Conversions whose inputs lie within tolerance (volts) are one point. A
    rounded key would split a point whose input sits on a rounding boundary.
    """
    inputs = []
    last = []
    for index, (_, record_wide, vin, _) in enumerate(records):
        if record_wide != wide:
            continue
        match = [number for number, value in enumerate(inputs) if abs(value - vin) <= tolerance]
        if match:
            last[match[0]] = index
        else:
            inputs.append(vin)
            last.append(index)
    return [last[number] for number in np.argsort(inputs)]


def last_code_per_point(records, wide, tolerance=1e-6):
    """Inputs and codes of one range, the last conversion of each held point."""
    kept = last_per_point(records, wide, tolerance)
    inputs = np.array([records[index][2] for index in kept], dtype=float)
    codes = np.array([records[index][3] for index in kept], dtype=int)
    return inputs, codes


def after_range_change(records):
    """Indices into records of the conversions whose range differs from the record before."""
    return [index for index in range(1, len(records)) if records[index][1] != records[index - 1][1]]


def read_after(time, signal, instants, delay):
    """signal at delay after each instant, interpolated between samples."""
    return np.interp(np.asarray(instants, dtype=float) + delay, time, signal)
