"""Static error of DC points after a gain and offset fit."""

import numpy as np

from .arrays import finite_pair


def fit_errors_lsb(vin, codes, lsb):
    """Residuals, in LSB, of codes against a least-squares line through vin.

    The ideal transfer is code = vin / lsb + 511.5 (offset binary); a gain and offset
    fit takes out both, and what is left is each point's error in LSB.
    """
    vin, codes = finite_pair(vin, codes, ("vin", "codes"), 3)
    if lsb <= 0:
        raise ValueError("the LSB must be positive")
    if np.ptp(vin) == 0:
        raise ValueError("the inputs must differ")
    ideal = vin / lsb
    design = np.column_stack((ideal, np.ones_like(ideal)))
    (gain, offset), *_ = np.linalg.lstsq(design, codes, rcond=None)
    if gain <= 0:
        raise ValueError(f"fitted gain {gain:.3g} is not positive: codes do not follow the input")
    return codes - (gain * ideal + offset)


def max_error_lsb(vin, codes, lsb):
    """Largest error magnitude after the fit, in LSB."""
    return float(np.max(np.abs(fit_errors_lsb(vin, codes, lsb))))
