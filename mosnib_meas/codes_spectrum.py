"""SNDR, SFDR and ENOB of a coherent sine converted to 10-bit codes."""

import argparse
import sys

import numpy as np

from mosnib_meas.spectrum import sfdr_sndr

BITS = 10
RECORD = 2048


def read_codes(path, count=RECORD):
    """Codes of a file with one integer a line, exactly `count` of them, all in range."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            try:
                code = int(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a code: {text!r}") from None
            if not 0 <= code < 2**BITS:
                raise ValueError(f"{path}:{number}: code {code} outside 0..{2**BITS - 1}")
            codes.append(code)
    if len(codes) != count:
        raise ValueError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes, dtype=float)


def codes_spectrum(codes, cycles):
    """Figures of a record of codes; the signal level is against a full-scale sine."""
    result = sfdr_sndr(codes, cycles)
    full_scale_rms = 2 ** (BITS - 1) / np.sqrt(2)
    return {
        "sndr_db": result["sndr_db"],
        "sfdr_db": result["sfdr_db"],
        "enob": (result["sndr_db"] - 1.76) / 6.02,
        "signal_dbfs": float(20 * np.log10(result["signal_rms"] / full_scale_rms)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="file of codes, one a line")
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in the record")
    parser.add_argument("--name", default="codes", help="suffix of the printed figures")
    parser.add_argument("--count", type=int, default=RECORD, help="codes the file must hold")
    args = parser.parse_args(argv)

    try:
        figures = codes_spectrum(read_codes(args.codes, args.count), args.cycles)
    except (OSError, ValueError) as error:
        print(f"codes_spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_{args.name}_db = {figures['sndr_db']:.2f}")
    print(f"sfdr_{args.name}_db = {figures['sfdr_db']:.2f}")
    print(f"enob_{args.name} = {figures['enob']:.2f}")
    print(f"signal_{args.name}_dbfs = {figures['signal_dbfs']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
