"""Signed comparator offset from the cmp_offset ramp."""

import os
from pathlib import Path

import numpy as np

from mosnib_meas.ngspice_io import read_wrdata
from mosnib_meas.offset import trip_point

DECIDE_AFTER = 20e-9  # strobe edge to the sampled decision


def trip_point_v(run):
    """Differential input, inp - inn, at which the comparator's decision flips."""
    time, vin, _, clk, _, outp, _, vdd = read_wrdata(Path(run) / "ramp.txt", columns=8)
    half = 0.5 * vdd[-1]

    high = clk > half
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if rising.size < 100:
        raise ValueError(f"only {rising.size} strobes found")

    strobe_time = time[rising]
    inputs = np.interp(strobe_time, time, vin)
    decisions = (np.interp(strobe_time + DECIDE_AFTER, time, outp) > half).astype(int)
    return trip_point(inputs, decisions)


def main():
    print(f"vos_mv = {1e3 * trip_point_v(os.environ['SIGNOFF_DIR']):.4f}")


if __name__ == "__main__":
    main()
