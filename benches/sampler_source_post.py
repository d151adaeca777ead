import os
import sys
from pathlib import Path

from mosnib_meas.ngspice_io import read_wrdata
from mosnib_meas.spectrum import sfdr_sndr

CYCLES = 31
SAMPLES = 64
SOURCES = ("1k", "3k", "10k")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    for source in SOURCES:
        record = read_wrdata(run / f"sampler_{source}.txt", columns=2)[1]
        if record.size != SAMPLES:
            sys.exit(f"sampler_source: {record.size} held samples at {source} Ohm, expected {SAMPLES}")
        figures = sfdr_sndr(record, CYCLES)
        print(f"held_amplitude_{source}_v = {figures['signal_rms'] * 2 ** 0.5:.4f}")
        print(f"sfdr_{source}_db = {figures['sfdr_db']:.2f}")


if __name__ == "__main__":
    main()
