"""Input-referred preamp noise and its flicker share from the cmp_noise run."""

import os
from pathlib import Path

import numpy as np

from mosnib_meas.ngspice_io import read_wrdata
from mosnib_meas.noise import flicker_fit, input_referred_rms


def input_referred_noise(run):
    """Input-referred rms noise and the flicker fit from a cmp_noise run folder."""
    run = Path(run)
    freq, gain = read_wrdata(run / "gain.txt", columns=2)
    freq_noise, total = read_wrdata(run / "noise.txt", columns=2)
    if freq_noise[0] > 1.001e3 or freq_noise[-1] < 0.999e10:
        raise ValueError("the noise sweep must span 1 kHz to 10 GHz")
    if freq.shape != freq_noise.shape or not np.allclose(freq, freq_noise, rtol=1e-9):
        raise ValueError("the gain and the noise are on different frequency points")
    return input_referred_rms(freq_noise, total, gain[0]), flicker_fit(freq_noise, total, gain)


def main():
    vn, fit = input_referred_noise(os.environ["SIGNOFF_DIR"])
    print(f"vn_uv = {vn * 1e6:.2f}")
    print(f"flicker_share = {fit.share:.4f}")


if __name__ == "__main__":
    main()
