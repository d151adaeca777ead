import os
import sys
from pathlib import Path

import numpy as np

from mosnib_meas.conversions import decode, last_code_per_point
from mosnib_meas.dcfit import fit_errors_lsb, gain_error
from mosnib_meas.ngspice_io import read_wrdata

LSB = {0: 0.8 / 1024, 1: 1.6 / 1024}
NAMES = {0: "narrow", 1: "wide"}


def main():
    """Print the converter's figures; return the last code of each DC point by range."""
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = read_wrdata(run / "convert.txt", columns=28)
    time = columns[0]
    done, range_pin, vin_diff, vdd = columns[1], columns[3], columns[5], columns[7]
    bits = columns[9::2]
    records = decode(time, done, range_pin, vin_diff, bits, vdd)

    worst = {}
    gains = {}
    points = {}
    for wide in (1, 0):
        vin, codes = last_code_per_point(records, wide)
        points[wide] = (vin, codes)
        if vin.size != 8:
            sys.exit(f"convert: {vin.size} points converted in the {NAMES[wide]} range, expected 8")
        errors = fit_errors_lsb(vin, codes, LSB[wide])
        for value, code, error in zip(vin, codes, errors):
            print(f"{NAMES[wide]:6s} {value * 1e3:+8.1f} mV  code {code:4d}  error {error:+.2f} LSB")
        worst[wide] = float(np.max(np.abs(errors)))
        gains[wide] = gain_error(vin, codes, LSB[wide])

    threshold = 0.5 * float(np.max(vdd))
    first_end = records[0][0] - 16 * 125e-9
    first_code = 0
    for bit in bits:
        first_code = 2 * first_code + int(np.interp(first_end, time, bit) > threshold)

    print(f"done_count = {len(records)}")
    print(f"first_code = {first_code}")
    print(f"first_flagged_code = {records[0][3]}")
    print(f"err_wide_lsb = {worst[1]:.3f}")
    print(f"err_narrow_lsb = {worst[0]:.3f}")
    print(f"err_lsb = {max(worst.values()):.3f}")
    print(f"gain_error_wide_pct = {100 * gains[1]:.2f}")
    print(f"gain_error_narrow_pct = {100 * gains[0]:.2f}")
    return points


if __name__ == "__main__":
    main()
