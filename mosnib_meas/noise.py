"""Integration of noise densities from .noise, and the flicker share by a fit."""

from typing import NamedTuple

import numpy as np

from .arrays import finite_pair

# The power beyond the last point is taken as f_last S(f_last), which is exact for a
# power density falling as 1/f^2 (one pole). Above this fraction of the integrated
# power the sweep stopped too early, and the rms would read over 1.5 % low.
TAIL_LIMIT = 0.03

# FLICKER FIT
EXPONENT_RANGE = (0.3, 2.0)
FIT_RESIDUAL_LIMIT = 0.05  # rms of the relative misfit in power
FIT_MIN_POINTS = 20
FIT_MIN_DECADES = 2.0


class FlickerFit(NamedTuple):
    amplitude: float  # A of A f^-EF, input-referred V^2/Hz at 1 Hz
    exponent: float  # EF
    white: float  # B, input-referred V^2/Hz
    share: float  # flicker part of the integrated output power, 0 to 1


def _checked(freq_hz, density):
    freq, dens = finite_pair(freq_hz, density, ("frequency", "density"), 2)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise strictly")
    if freq[0] <= 0:
        raise ValueError("frequencies must be positive")
    if np.any(dens < 0):
        raise ValueError("a noise density cannot be negative")
    return freq, dens


def _trapezoid(freq, power):
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq)))


def input_referred_density(out_density, gain):
    """Output density in V/rtHz divided by the gain magnitude (a number, or one a point)."""
    out = np.asarray(out_density, dtype=float)
    magnitude = np.abs(np.broadcast_to(np.asarray(gain, dtype=float), out.shape))
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(magnitude))):
        raise ValueError("non-finite density or gain")
    if np.any(magnitude == 0):
        raise ValueError("the gain must not be zero")
    if np.any(out < 0):
        raise ValueError("a noise density cannot be negative")
    return out / magnitude


def integrate_rms(freq_hz, density):
    """RMS value of a density in V/rtHz over its frequency points.

    The power density is integrated by trapezoids, so a log-spaced sweep needs
    enough points a decade (100 keeps the error well under 1 %). A spectrum that
    has not rolled off by its last point is refused (see TAIL_LIMIT).
    """
    freq, dens = _checked(freq_hz, density)
    power = dens**2
    total = _trapezoid(freq, power)
    if total <= 0:
        raise ValueError("the noise power is zero")
    tail = freq[-1] * power[-1]
    if tail > TAIL_LIMIT * total:
        raise ValueError(
            f"the spectrum has not rolled off by {freq[-1]:.3g} Hz: the power beyond it is "
            f"about {100 * tail / total:.1f} % of the integral (limit {100 * TAIL_LIMIT:.0f} %)"
        )
    return float(np.sqrt(total))


def input_referred_rms(freq_hz, out_density, dc_gain):
    """Integrated output noise divided by the DC gain (the comparator's noise figure)."""
    gain = float(dc_gain)
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"DC gain must be positive, got {dc_gain!r}")
    return integrate_rms(freq_hz, out_density) / gain


def _fit_at(freq, power, exponent):
    # Rows are scaled by the measured power, so every point weighs by its relative error.
    design = np.column_stack((freq**-exponent, np.ones_like(freq))) / power[:, None]
    coefficients, *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
    residual = float(np.sqrt(np.mean((design @ coefficients - 1) ** 2)))
    return residual, coefficients


def flicker_fit(freq_hz, out_density, gain):
    """Fit of the input-referred spectrum to A f^-EF + B, and the flicker share.

    The output density is divided by the gain magnitude at each point and fitted
    below the output pole (where the gain is 3 dB under its first point). The share
    is the integral of A f^-EF |gain|^2 over that of the output power, on all points.
    """
    freq, out = _checked(freq_hz, out_density)
    _, gain_mag = finite_pair(freq, np.abs(np.asarray(gain, dtype=float)), ("frequency", "gain"), 2)
    power_in = input_referred_density(out, gain_mag) ** 2
    if np.any(power_in <= 0):
        raise ValueError("the density must be positive at every point")

    below = np.flatnonzero(gain_mag < gain_mag[0] / np.sqrt(2))
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB: no output pole in the sweep")
    band = slice(0, below[0])
    fit_freq = freq[band]
    fit_power = power_in[band]
    if fit_freq.size < FIT_MIN_POINTS or np.log10(fit_freq[-1] / fit_freq[0]) < FIT_MIN_DECADES:
        raise ValueError(
            f"the band below the output pole holds {fit_freq.size} points over "
            f"{fit_freq[0]:.3g} to {fit_freq[-1]:.3g} Hz, too few to fit"
        )

    # EXPONENT SEARCH
    coarse = np.arange(EXPONENT_RANGE[0], EXPONENT_RANGE[1] + 1e-9, 0.01)
    best = min(coarse, key=lambda ef: _fit_at(fit_freq, fit_power, ef)[0])
    fine = np.arange(best - 0.01, best + 0.01 + 1e-9, 1e-4)
    exponent = float(min(fine, key=lambda ef: _fit_at(fit_freq, fit_power, ef)[0]))
    residual, (amplitude, white) = _fit_at(fit_freq, fit_power, exponent)
    if not EXPONENT_RANGE[0] < exponent < EXPONENT_RANGE[1]:
        raise ValueError(f"fitted exponent {exponent:.3f} lies at the end of its range")
    if amplitude <= 0 or white <= 0:
        raise ValueError(f"fit gives A = {amplitude:.3g} and B = {white:.3g}: both must be positive")
    if residual > FIT_RESIDUAL_LIMIT:
        raise ValueError(
            f"the spectrum does not follow A f^-EF + B: misfit {100 * residual:.1f} % rms "
            f"(limit {100 * FIT_RESIDUAL_LIMIT:.0f} %)"
        )

    # SHARE OF THE INTEGRATED OUTPUT POWER
    flicker_out = amplitude * freq**-exponent * gain_mag**2
    total = integrate_rms(freq, out) ** 2
    share = _trapezoid(freq, flicker_out) / total
    if share > 1 + 1e-9:
        raise ValueError("the flicker part exceeds the total")
    return FlickerFit(float(amplitude), exponent, float(white), float(share))
