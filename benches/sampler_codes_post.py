import os
import sys
from pathlib import Path

import numpy as np

from mosnib_meas.ngspice_io import read_wrdata
from mosnib_meas.residue import rebuild
from mosnib_meas.spectrum import sfdr_sndr

CYCLES = 31
SAMPLES = 64


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, residue, _, codes = read_wrdata(run / "sampler_codes.txt", columns=4)
    if residue.size != SAMPLES:
        sys.exit(f"sampler_codes: {residue.size} held samples, expected {SAMPLES}")
    held, step = rebuild(residue, np.round(codes), CYCLES)
    figures = sfdr_sndr(held, CYCLES)
    print(f"residue_max_mv = {np.max(np.abs(residue)) * 1e3:.3f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"held_amplitude_v = {figures['signal_rms'] * 2 ** 0.5:.4f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"thd_db = {figures['thd_db']:.2f}")


if __name__ == "__main__":
    main()
