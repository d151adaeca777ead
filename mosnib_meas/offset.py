"""Comparator offset from a slow input ramp."""

import numpy as np


def trip_point(vin, decisions):
    """Input at which the decisions switch from 0 to 1 along a rising ramp.

    The input is sorted first, so the ramp may be given in any order. Noise near the
    trip point may toggle a few decisions, so the trip point is placed by counting:
    with n zeros in the record, it lies midway between the n-th and (n+1)-th input,
    which is unbiased for noise that is symmetric about the trip point. A record that
    never switches, switches the wrong way or does not follow the ramp raises
    ValueError.
    """
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(decisions)
    if vin.ndim != 1 or vin.shape != bits.shape or vin.size < 4:
        raise ValueError("need equal 1-D arrays of at least four points")
    if not np.all(np.isfinite(vin)):
        raise ValueError("non-finite input")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(vin, kind="stable")
    vin = vin[order]
    bits = bits[order].astype(int)
    if bits.all() or not bits.any():
        raise ValueError("the decisions never switch over the ramp")

    zeros = int(np.count_nonzero(bits == 0))
    disagree = int(np.count_nonzero(bits[:zeros])) + int(np.count_nonzero(bits[zeros:] == 0))
    if disagree > vin.size // 4:
        raise ValueError("the decisions do not switch from 0 to 1 along the ramp")
    return float(0.5 * (vin[zeros - 1] + vin[zeros]))
