import sys

import numpy as np

from mosnib_meas.conversions import after_range_change, decode, last_per_point, read_after
from mosnib_meas.dcfit import fit_errors_lsb, gain_error
from mosnib_meas.ngspice_io import read_wrdata

LSB = {0: 0.8 / 1024, 1: 1.6 / 1024}
NAMES = {0: "narrow", 1: "wide"}

# The top plates are read 30 ns after DONE rises, so both neighbouring points of
# the 31.25 ns grid lie on settled plates, before the next track.
RESIDUE_DELAY = 30e-9


def read_deck(folder):
    """Records of one deck's conversions, each with the top-plate residue (N less P) after it."""
    columns = read_wrdata(folder / "convert.txt", columns=32)
    time = columns[0]
    done, range_pin, vin_diff, vdd = columns[1], columns[3], columns[5], columns[7]
    bits = columns[9:29:2]
    records = decode(time, done, range_pin, vin_diff, bits, vdd)
    residues = read_after(time, columns[31] - columns[29], [record[0] for record in records], RESIDUE_DELAY)
    first_end = records[0][0] - 16 * 125e-9 if records else time[0]
    threshold = 0.5 * float(np.max(vdd))
    first_code = 0
    for bit in bits:
        first_code = 2 * first_code + int(np.interp(first_end, time, bit) > threshold)
    return records, list(residues), first_code


def main(wide_folder, narrow_folder):
    """Print the converter's figures; return (inputs, codes, residues) of each range's points."""
    wide_records, wide_residues, first_code = read_deck(wide_folder)
    narrow_records, narrow_residues, _ = read_deck(narrow_folder)
    if not wide_records or not narrow_records:
        sys.exit("convert: a deck raised no DONE")

    # Each deck ends with one point of the other range, the first flagged code after its change.
    changed = set()
    for name, deck_records, offset in (("wide", wide_records, 0), ("narrow", narrow_records, len(wide_records))):
        after = after_range_change(deck_records)
        flagged = len(deck_records) - after[0] if after else 0
        if flagged != 1:
            sys.exit(f"convert: the {name} deck flagged {flagged} codes after its range change, expected 1")
        changed.add(offset + after[0])
    records = wide_records + narrow_records
    residues = wide_residues + narrow_residues

    worst = {}
    gains = {}
    points = {}
    for wide in (1, 0):
        kept = last_per_point(records, wide)
        vin = np.array([records[index][2] for index in kept])
        codes = np.array([records[index][3] for index in kept], dtype=int)
        points[wide] = (vin, codes, np.array([residues[index] for index in kept]))
        if vin.size != 8:
            sys.exit(f"convert: {vin.size} points converted in the {NAMES[wide]} range, expected 8")
        errors = fit_errors_lsb(vin, codes, LSB[wide])
        for index, value, code, error in zip(kept, vin, codes, errors):
            note = "  after a range change" if index in changed else ""
            print(f"{NAMES[wide]:6s} {value * 1e3:+8.1f} mV  code {code:4d}  error {error:+.2f} LSB{note}")
        worst[wide] = float(np.max(np.abs(errors)))
        gains[wide] = gain_error(vin, codes, LSB[wide])

    print(f"done_count_wide_deck = {len(wide_records)}")
    print(f"done_count_narrow_deck = {len(narrow_records)}")
    print(f"done_count = {len(wide_records) + len(narrow_records)}")
    print(f"first_code = {first_code}")
    print(f"first_flagged_code = {wide_records[0][3]}")
    print(f"err_wide_lsb = {worst[1]:.3f}")
    print(f"err_narrow_lsb = {worst[0]:.3f}")
    print(f"err_lsb = {max(worst.values()):.3f}")
    print(f"gain_error_wide_pct = {100 * gains[1]:.2f}")
    print(f"gain_error_narrow_pct = {100 * gains[0]:.2f}")
    return points
