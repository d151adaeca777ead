"""Integration of noise densities from .noise."""

import numpy as np

from .arrays import finite_pair


def _checked(freq_hz, density):
    freq, dens = finite_pair(freq_hz, density, ("frequency", "density"), 2)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise strictly")
    if freq[0] <= 0:
        raise ValueError("frequencies must be positive")
    if np.any(dens < 0):
        raise ValueError("a noise density cannot be negative")
    return freq, dens


def integrate_rms(freq_hz, density):
    """RMS value of a density in V/rtHz over its frequency points.

    The power density (density squared) is integrated by trapezoids on the given
    points, so a log-spaced sweep needs enough points a decade (ngspice's 100 a
    decade keeps the error well under 1 %).
    """
    freq, dens = _checked(freq_hz, density)
    power = dens**2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))


def input_referred_rms(freq_hz, out_density, dc_gain):
    """Integrated output noise divided by the DC gain (the comparator's noise figure)."""
    gain = float(dc_gain)
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"DC gain must be positive, got {dc_gain!r}")
    return integrate_rms(freq_hz, out_density) / gain


def share(freq_hz, part_density, total_density):
    """Share of a part's integrated noise power in the total's (0 to 1)."""
    part = integrate_rms(freq_hz, part_density)
    total = integrate_rms(freq_hz, total_density)
    if total == 0:
        raise ValueError("total noise is zero")
    result = (part / total) ** 2
    if result > 1 + 1e-9:
        raise ValueError("part exceeds the total")
    return float(result)
