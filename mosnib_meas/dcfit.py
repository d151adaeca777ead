"""Static error of DC points after a gain and offset fit."""

import numpy as np

from .arrays import finite_pair


def _fit(vin, codes, lsb):
    vin, codes = finite_pair(vin, codes, ("vin", "codes"), 3)
    if not np.isfinite(lsb) or lsb <= 0:
        raise ValueError("the LSB must be positive")
    if np.ptp(vin) == 0:
        raise ValueError("the inputs must differ")
    ideal = vin / lsb
    design = np.column_stack((ideal, np.ones_like(ideal)))
    (gain, offset), *_ = np.linalg.lstsq(design, codes, rcond=None)
    if gain <= 0:
        raise ValueError(f"fitted gain {gain:.3g} is not positive: codes do not follow the input")
    return ideal, codes, gain, offset


def fit_errors_lsb(vin, codes, lsb):
    """Residuals, in LSB, of codes against a least-squares line through vin.

    The ideal transfer is code = vin / lsb + 511.5 (offset binary); a gain and offset
    fit takes out both, and what is left is each point's error in LSB.
    """
    ideal, codes, gain, offset = _fit(vin, codes, lsb)
    return codes - (gain * ideal + offset)


def gain_error(vin, codes, lsb):
    """Fitted slope of codes against vin / lsb, minus 1.

    A converter whose LSB (or DAC) is twice the stated one reads -0.5, and one with
    half of it reads +1.0.
    """
    _, _, gain, _ = _fit(vin, codes, lsb)
    return float(gain - 1)


def max_error_lsb(vin, codes, lsb):
    """Largest error magnitude after the fit, in LSB."""
    return float(np.max(np.abs(fit_errors_lsb(vin, codes, lsb))))
