"""Total wiring capacitance of each differential pair in an extracted netlist."""

import argparse
import re
import sys
from collections import defaultdict

# comparator's mirror pairs, as the flat extraction names them
COMPARATOR_PAIRS = [
    ("inp", "inn"),
    ("x1_da", "x1_db"),
    ("po", "pn"),
    ("x2_xa", "x2_xb"),
    ("x2_lp", "x2_ln"),
    ("x2_rp", "x2_rn"),
    ("outp", "outn"),
]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumak])?f?$")


def spice_value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise ValueError(f"not a SPICE value: {text!r}")
    number = float(match.group(1))
    return number * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def net_capacitance(text):
    """Sum of every C element on each net, in farads (a capacitor counts on both of its nets)."""
    totals = defaultdict(float)
    count = 0
    for line in logical_lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"unparsed capacitor line: {line!r}")
        value = fields[3]
        if "=" in value:
            value = value.split("=", 1)[1]
        farads = spice_value(value)
        if farads < 0:
            raise ValueError(f"negative capacitor: {line!r}")
        first, second = fields[1].lower(), fields[2].lower()
        if first == second:
            continue
        totals[first] += farads
        totals[second] += farads
        count += 1
    if count == 0:
        raise ValueError("the netlist holds no capacitor")
    return dict(totals)


def pair_table(text, pairs):
    """Rows of (a, b, a_ff, b_ff, diff_ff, diff_pct), the percentage of the pair's mean."""
    totals = net_capacitance(text)
    rows = []
    for a, b in pairs:
        for net in (a, b):
            if net.lower() not in totals:
                raise ValueError(f"net {net} has no capacitor in the netlist")
        a_ff = 1e15 * totals[a.lower()]
        b_ff = 1e15 * totals[b.lower()]
        diff = a_ff - b_ff
        rows.append((a, b, a_ff, b_ff, diff, 100 * diff / (0.5 * (a_ff + b_ff))))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("A", "B"),
                        help="a pair of nets (default: the comparator's pairs)")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        text = handle.read()
    try:
        rows = pair_table(text, args.pair or COMPARATOR_PAIRS)
    except ValueError as error:
        sys.exit(f"pair_caps: {error}")
    print(f"{'A':>6} {'B':>6} {'A fF':>8} {'B fF':>8} {'A-B fF':>8} {'A-B %':>7}")
    for a, b, a_ff, b_ff, diff, pct in rows:
        print(f"{a:>6} {b:>6} {a_ff:8.3f} {b_ff:8.3f} {diff:8.3f} {pct:7.2f}")


if __name__ == "__main__":
    main()
