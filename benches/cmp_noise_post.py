"""Input-referred preamp noise and its flicker share from the cmp_noise run."""

import os
from pathlib import Path

from mosnib_meas.ngspice_io import read_wrdata
from mosnib_meas.noise import input_referred_rms, share


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    freq, gain = read_wrdata(run / "gain.txt", columns=2)
    freq_noise, total, freq_flicker, flicker = read_wrdata(run / "noise.txt", columns=4)
    if freq_noise[0] > 1.001e3 or freq_noise[-1] < 0.999e10:
        raise ValueError("the noise sweep must span 1 kHz to 10 GHz")
    if (freq_flicker != freq_noise).any():
        raise ValueError("noise vectors on different frequency points")

    dc_gain = gain[0]
    vn = input_referred_rms(freq_noise, total, dc_gain)
    print(f"vn_uv = {vn * 1e6:.2f}")
    print(f"flicker_share = {share(freq_noise, flicker, total):.4f}")


if __name__ == "__main__":
    main()
