"""Held samples rebuilt from the top-plate residue and the code that the DAC was set to."""

import numpy as np

from .arrays import finite_pair

MID_CODE = 511.5


def _harmonic_columns(count, cycles, harmonics):
    n = np.arange(count)
    columns = [np.ones(count)]
    bins = []
    for order in range(1, harmonics + 1):
        folded = (order * cycles) % count
        folded = min(folded, count - folded)
        if folded == 0 or folded in bins or 2 * folded == count:
            continue
        bins.append(folded)
        phase = 2 * np.pi * folded * n / count
        columns += [np.cos(phase), np.sin(phase)]
    return np.column_stack(columns)


def rebuild(residue, codes, cycles, harmonics=9):
    """Held input of each sample, and the DAC's top-plate step per code.

    residue is the top-plate difference with the drivers at each sample's code. The
    bottom plates sampled the input and then moved to the references, so the plates
    sit at step * (code - 511.5) less the held input. The step is fitted by least
    squares together with the tone and its first `harmonics` harmonics, which leaves
    it to the quantization pattern on the other bins, so the sampler's own
    distortion does not bias it.
    """
    residue, codes = finite_pair(residue, codes, ("residue", "codes"), 16)
    count = residue.size
    cycles = int(cycles)
    if not 0 < cycles < count / 2 or np.gcd(cycles, count) != 1:
        raise ValueError("the tone must be coherent, between DC and Nyquist")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 1023):
        raise ValueError("codes must be whole numbers from 0 to 1023")
    if np.unique(codes).size < 4:
        raise ValueError("the codes must follow the tone")

    offset_codes = codes - MID_CODE
    design = np.column_stack((_harmonic_columns(count, cycles, harmonics), offset_codes))
    if design.shape[1] >= count:
        raise ValueError("too few samples for the fit")
    solution, *_ = np.linalg.lstsq(design, residue, rcond=None)
    step = float(solution[-1])
    if step <= 0:
        raise ValueError(f"fitted DAC step {step:.3g} V is not positive")
    return step * offset_codes - residue, step
