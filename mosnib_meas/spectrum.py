"""Spectra of coherently sampled records."""

import numpy as np


def sfdr_sndr(samples, cycles, harmonics=9):
    """SFDR, SNDR and THD of a coherent record, in dB.

    The record holds N samples of a sine that makes `cycles` whole periods in it, with
    `cycles` and N coprime, so every harmonic falls on its own bin and no window is
    needed. The mean (bin 0) is dropped. SFDR is the signal over the largest other bin,
    SNDR the signal over the sum of all other bins, THD the first `harmonics`
    harmonics (aliased into the first Nyquist zone) over the signal.
    """
    record = np.asarray(samples, dtype=float)
    count = record.size
    if record.ndim != 1 or count < 8:
        raise ValueError("need a 1-D record of at least 8 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("non-finite sample")
    cycles = int(cycles)
    if not 0 < cycles < count / 2:
        raise ValueError("the tone must lie between DC and Nyquist")
    if np.gcd(cycles, count) != 1:
        raise ValueError("cycles and record length must be coprime")

    power = np.abs(np.fft.rfft(record)) ** 2
    power[1 : (count + 1) // 2] *= 2  # one-sided, Nyquist bin kept once
    power[0] = 0.0
    signal = power[cycles]
    if signal <= 0:
        raise ValueError("no signal in the tone's bin")
    others = power.copy()
    others[cycles] = 0.0
    spur = others.max()
    rest = others.sum()

    harmonic_power = 0.0
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % count
        folded = min(folded, count - folded)
        if folded != cycles:
            harmonic_power += power[folded]

    tiny = np.finfo(float).tiny
    return {
        "sfdr_db": float(10 * np.log10(signal / max(spur, tiny))),
        "sndr_db": float(10 * np.log10(signal / max(rest, tiny))),
        "thd_db": float(10 * np.log10(max(harmonic_power, tiny) / signal)),
        "signal_rms": float(np.sqrt(signal) / count),
    }
