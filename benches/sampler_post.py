import os
import sys
from pathlib import Path

from mosnib_meas.ngspice_io import read_wrdata
from mosnib_meas.spectrum import sfdr_sndr

CYCLES = 31
SAMPLES = 64


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_wrdata(run / "sampler.txt", columns=2)[1]
    if record.size != SAMPLES:
        sys.exit(f"sampler: {record.size} held samples, expected {SAMPLES}")
    figures = sfdr_sndr(record, CYCLES)
    print(f"held_amplitude_v = {figures['signal_rms'] * 2 ** 0.5:.4f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"thd_db = {figures['thd_db']:.2f}")


if __name__ == "__main__":
    main()
