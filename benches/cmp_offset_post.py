"""Signed comparator offset from the cmp_offset bisection."""

import os
from pathlib import Path

from mosnib_meas.offset import read_trials, trip_from_trials

RECORD = "trials.txt"


def trials(run):
    path = Path(run) / RECORD
    if not path.is_file():
        raise ValueError(f"{path}: no such file, the deck did not run its search")
    return read_trials(path.read_text().splitlines())


def trip_point_v(run):
    """Differential input, inp - inn, at which the comparator's decision flips from 0 to 1."""
    return trip_from_trials(trials(run))[0]


def main():
    print(f"vos_mv = {1e3 * trip_point_v(os.environ['SIGNOFF_DIR']):.4f}")


if __name__ == "__main__":
    main()
