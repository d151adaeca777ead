"""Checks shared by the measurements that take two sampled arrays."""

import numpy as np


def finite_pair(x, y, names, minimum):
    """x and y as float arrays, after checking that they are 1-D, of one length, of at
    least `minimum` points and finite; `names` ("vin", "codes") word the errors."""
    xa = np.asarray(x, dtype=float)
    ya = np.asarray(y, dtype=float)
    if xa.ndim != 1 or xa.shape != ya.shape:
        raise ValueError(f"{names[0]} and {names[1]} must be 1-D arrays of one length")
    if xa.size < minimum:
        raise ValueError(f"at least {minimum} points are needed, got {xa.size}")
    if not (np.all(np.isfinite(xa)) and np.all(np.isfinite(ya))):
        raise ValueError(f"non-finite {names[0]} or {names[1]}")
    return xa, ya
