"""DNL and INL from the codes of a fine, noise-free input ramp."""

import re
from pathlib import Path

import numpy as np

CODES = 1024


def transitions(vin, codes):
    """Input at each code transition T[k], k = 1 to 1023, from a rising ramp.

    T[k] lies halfway between the last ramp point below code k and the first at or
    above it, so the ramp's step sets the resolution. A code that never appears
    leaves its width zero. A ramp that is not rising, or codes that fall as the
    input rises by more than one code (noise, or a non-monotonic converter), are
    refused.
    """
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if vin.ndim != 1 or vin.shape != codes.shape or vin.size < 2 * CODES:
        raise ValueError(f"need a ramp of at least {2 * CODES} points with one code each")
    if not np.all(np.isfinite(vin)) or np.any(np.diff(vin) <= 0):
        raise ValueError("the ramp must rise strictly")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"codes must be integers from 0 to {CODES - 1}")
    if np.any(np.diff(codes) < 0):
        raise ValueError("the codes fall along a rising ramp")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise ValueError("the ramp must reach both end codes")

    levels = np.empty(CODES)
    levels[0] = np.nan
    for code in range(1, CODES):
        first = int(np.searchsorted(codes, code, side="left"))
        levels[code] = 0.5 * (vin[first - 1] + vin[first])
    return levels


def dnl_inl(levels):
    """DNL and INL in LSB of codes 1 to 1022, against the end-point line.

    The end points are the first and last transitions, so the LSB is
    (T[1023] - T[1]) / 1022. DNL[k] is the width of code k less one LSB and
    INL[k] the distance of T[k] from the line; both arrays are indexed by code,
    with NaN at codes 0 and 1023.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels[1:])):
        raise ValueError(f"need {CODES - 1} finite transition levels")
    lsb = (levels[-1] - levels[1]) / (CODES - 2)
    if lsb <= 0:
        raise ValueError("the transitions do not rise")
    dnl = np.full(CODES, np.nan)
    inl = np.full(CODES, np.nan)
    dnl[1:-1] = np.diff(levels[1:]) / lsb - 1
    inl[1:-1] = (levels[1:-1] - levels[1] - lsb * np.arange(CODES - 2)) / lsb
    return dnl, inl


def mim_unit_sigma(kit, side_um):
    """Relative sigma of one square cap_mim_m3_1 of the given side at the nominal corner.

    kit is the combined models folder (libs.tech/combined/continuous). The model
    scales each instance by sw_mm_cmim / sqrt(wc lc), where wc and lc are the drawn
    sides plus the edge growth sw_cap_mim_dw. Files that do not read as that
    expression are refused, so a changed kit cannot pass silently.
    """
    kit = Path(kit)
    capacitors = (kit / "models_capacitors.spice").read_text()
    compact = re.sub(r"\s+", "", capacitors)
    for term in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "sw_mm_cmim/sqrt(wc*lc*mult)"):
        if term not in compact:
            raise ValueError(f"{kit}: the MIM model has no {term}")
    coefficient = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", (kit / "models_global.spice").read_text())
    growth = re.search(r"sw_cap_mim_dw\s*=\s*\{([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}",
                       (kit / "parameters_cap_nom.spice").read_text())
    if coefficient is None or growth is None:
        raise ValueError(f"{kit}: no sw_mm_cmim or nominal sw_cap_mim_dw")
    if float(growth.group(2)) != 0.0:
        raise ValueError(f"{kit}: the nominal edge growth moves with the corner")
    side = side_um + float(growth.group(1)) * 1e6
    return float(coefficient.group(1)) / side
